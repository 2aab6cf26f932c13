# Verification

Every figure of the specification is judged by `signoff`, the machine's sign-off
command, on the two configurations in `signoff/`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed stands in `signoff/pending`, which CI prints.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/gorcdc.toml` | models | every row of the specification (the locked `signoff/gorcdc.limits.toml`) and rows of our own, with the ring simulated as its extracted layout and the other blocks as schematics; the decimator's testbench and flow once, with no corner |
| `signoff/ccro.toml` | analog | the drawn ring alone: DRC, LVS, extraction (capacitance only), and the dead time on the extracted ring (`signoff/ccro.limits.toml`) |

## Benches

| Bench | Kind | Prints |
|---|---|---|
| ring | deck; ring fed by the trim mirror at code 15 (input 200 to 400 nA), loaded by the sampler and the channel top's wire loads; a first run with every x tied to a slow ramp gives each cell's switching level | dead_time_ns (worst cell), each cell's dead time and level, switching_offset_mv, f and I_cell at five currents, law_dead_time_ns, law_ratio, law_residual_ppm, q_fc, q_over_cmim_vsw, mirror_outputs_ua, ring_total_ua |
| channel | command; the production flow of one part: production trim (counts at code 0, then at the code computed from them, then one code at a time on the side of the target that the counts show until two counted codes bracket it), the 0 to 200 nA step through the decimator RTL (d_cosim, Icarus), and the analog power in the trimmed full-scale window of that run | span_khz, span_counted_khz, span_untrimmed_khz, code, converged, step_error_pct, count_minus_timed_steps, supply_ua, analog_uw; fails on a raised error flag |
| trim | command; the production trim alone, for the mismatch samples | span_khz, span_counted_khz, code, converged |
| trimlaw | command; DC run of the trim mirror at all 32 codes | law_range, law_max_step_pct, law_min_step_pct, alpha at each code |
| startup | deck; whole channel, en step at 0 nA with 1 and 20 pF, and a cold start (iref and en together) with 20 pF | start_us, cold_start_us |
| loop | deck; AC loop gain of the conveyor loaded by the trim mirror | phase_margin_deg |
| frontend | deck; DC sweep of the conveyor into the trim mirror, 0 to 200 nA | gain_error_pct, conveyor_nonlinearity_pct, vin_mv, mirror_nonlinearity_pct, mirror_compression_pct |
| model | command; front end, mirror and ring runs for the model's parameters, then the whole channel and the model at 0, 50, 100, 150 and 200 nA, code 15 | freq_error_pct, f_channel and f_model at each current, model_dead_time_ns beside dead_time_ns, model_q_fc, law_residual_ppm |
| spectrum | command; the model's block runs and .noise runs, the model trimmed as production does, then the tone through the model and the decimator RTL (Icarus), 4,096 settled words, FFT (gorcdc/spectrum.py) | sndr_db, sfdr_db, hd2_db, hd2_law_db, code, the noise estimates |
| noise | command; .noise of the front end at 0, 100 and 200 nA and of one ring cell at its switching level (no row uses it; the spectrum bench calls the same code) | front-end density and share by device, threshold noise, jitter_ps |
| decimator | command, no corners; tests/rtl/decimator_tb.sv around the channel model with a reference of its own, and the reset test (doc/decimator.rst) | failures, checked_outputs, model_checks, words_checked, three_high_samples, illegal_samples, count_wraps, unknown_outputs |
| flow | command, no corners; the decimator through the stock OpenROAD flow on sky130hd (flow/run.sh) with the slow and fast corners, then the routed design timed at each corner with the SDC's 5% derate | worst_slack_ns, setup and hold slack at each corner, route_violations |

## Model

The model computes, once a clock, the conveyor's output
(gain times input plus the 200 nA bias), the cell current alpha(code) times
that, with the mirror's small compression, and the ring law
f = I_cell / (5 (Q + I_cell t_d)). It integrates the ring phase and samples
the five-bit pattern at the clock, with a three-high pattern while the phase
sits inside a dead time and a frozen preset pattern while en is low. Every
parameter comes from transistor runs at the same corner: the conveyor's gain
and bias from the front-end DC sweep, alpha at all 32 codes from the mirror's
DC run, and Q and t_d from the ring bench's fit of the period against the
cells' measured current at five currents (Q scaled to the mirror's DC current,
doc/design_notes.rst). The noise enters as seeded noise sized from .noise runs
of the front end and of one ring cell at its switching level, so every noise
figure is an estimate.

## Planted faults

Each is a patch in `tests/faults/` whose first lines say that it is a
deliberate test bug. signoff applies it to a copy of the project and must see
the named row fail.

| Fault | Patch | Must fail |
|---|---|---|
| trim bits 3 and 4 swapped in the MSB decode | `swapped_trim_bits.patch` | trim_law_steps (trimlaw bench) |
| threshold inverter drawn 0.42/0.35 instead of 0.6/0.15, in the schematic and the layout script | `weak_threshold_inverter.patch` | dead_time_ss_hot (ring bench) and sfdr_hot (spectrum bench, through the model's t_d) |
| one C_L unit left unconnected in the layout script | `open_cl_unit.patch` | LVS (ccro.toml) |
| the decoder reads an advance of 0 as 0 instead of 5 | `decoder_zero_advance.patch` | decimator_failures (decimator bench) |

Under the threshold-inverter slip the ring bench stops at tt and ff_hot, where
b chatters in its level run, so the slip is judged at ss_hot
(doc/design_notes.rst).

## Other figures

Figures that no row judges, from the `.ci/run` of cafa20b:

| Figure | Result | Bench |
|---|---|---|
| Law t_d that the model takes | 1.42 ns at tt, 5.95 at ss_cold, 2.55 at ss_hot, 0.74 at ff_hot | model |
| Law residual, five currents | 48 ppm at tt, 159 at ss_cold, 31 at ss_hot, 111 at ff_hot | model |
| Model's Q (scaled to the mirror's DC current) | 133 to 143 fC | model |
| HD2 of the tone against the law's prediction | -58.4 against -63.0 dB at tt, -49.3 against -50.4 at ss_cold, -55.1 against -57.8 at ss_hot | spectrum |
| Front-end and ring noise at the input (.noise estimate) | 1.33 pA/rtHz at tt, 1.42 at ss_cold, 1.28 at ss_hot | spectrum |
| Ring jitter a step (.noise estimate) | 239 ps at tt, 173 at ss_cold, 236 at ss_hot | spectrum |
| Ring current at tt, code 15, 400 nA into the mirror | 4.33 uA | ring |
| Cold start, iref and en together (gates nothing) | 53.7 to 82.8 us (100 us record) | startup |

The measured HD2 lies 1 to 5 dB above the dead-time law's own prediction
(Sec. II-B of the CCRO paper) because the trim mirror's compression adds a
second harmonic in phase with it. A model run of the tt parameters without
noise gave -58.4 dB, -63.3 dB with the mirror's compression taken out, and
-102 dB with the dead time taken out as well (gorcdc.model through Icarus on
the parameters of a tt spectrum run, outside CI).

The front end's input-referred noise (`signoff sim signoff/gorcdc.toml noise`,
.noise, tt, ss_cold and ss_hot) is 0.98 to 1.07 pA/rtHz at 0 nA and 1.18 to
1.61 pA/rtHz at 100 and 200 nA, over the plan's 1 pA/rtHz; the 16/16 bias pair
leads at 0 nA and the mirror outputs' own devices at 200 nA.

## Make targets

| Command | What it does |
|---|---|
| `make` | the main job, about 5 minutes: at typical, the model takes its parameters from the transistor blocks (ring extracted), is trimmed as production does and converts the 490 Hz tone through the decimator RTL; prints the code, `sndr_db` and `sfdr_db` |
| `make step` | the whole transistor channel at typical, about 20 minutes: production trim, then the 0 to 200 nA step decoded by the decimator RTL in ngspice through Icarus, and the analog power |
| `make test` | what CI runs: installs numpy and pytest, runs pytest on the measurements, the model and the plot script, builds the layout, then `signoff run` on every configuration in `signoff/` |
| `make layout`, `make layout-png` | the ring's GDS, and its picture in `doc/ccro_layout.png` |
| `make decimator` | the decimator's testbench around the model and its reset test, in seconds |
| `make flow` | the decimator through the stock OpenROAD flow and its routed timing at both corners, about 2.5 CPU-minutes |
| `make plots` | the datasheet's plots in `doc/plots/` from the last `signoff run` (installs matplotlib) |
| `make ring-parts` | the ring's supply current at tt and full scale, split into mirror outputs, threshold stage, feedback and taper (schematic, plain ngspice) |
| `make -j4 crossings` | each block's shortest bench at the six crossings of `sweeps/crossings.toml`, one bench at one crossing a job (outside CI, `doc/crossings.rst`) |
| `make mismatch` | 30 fixed-seed mismatch samples of the trim and ring benches at ss_cold, on `MISMATCH_CORES` cores (8 unless set; outside CI, `doc/mismatch.rst`) |
| `signoff sim signoff/gorcdc.toml BENCH --corner tt` | one bench at one corner, while designing |
