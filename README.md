# gorcdc

gorcdc is a current-to-digital converter hard macro for SKY130. It turns a
0 to 200 nA photodiode or electrochemical-cell current into a 17-bit word at
8 kS/s, aiming at 50 dB SNDR in a 2 kHz band on less than 10 uW. The core is a
five-cell current-controlled ring oscillator (CCRO) whose cells are
dead-time linearised: each cell charges its load capacitor C_L with the input
current up to a fixed threshold V_TH, a positive-feedback device snaps it past
that threshold, and a fixed switch empties the next cell. All nonlinearity is
then a constant dead time t_d per cell, and the ring runs at
f = 1/(5 (C_L V_TH / I + t_d)), as shown in Sec. II-A of "A Model & Design
Methodology for Dead Time Linearised Current Controlled Ring Oscillator ADCs"
(Wall, Walsh and O'Hare).

```
 iin ──► conveyor ──(I_IN + I_B)──► trim_mirror ──5 × I_cell──► ccro ──phi[4:0]──► sampler ──ph[4:0]──► decimator ──► data[16:0], valid
 iref ─┘ (+200 nA, V_IN ≈ 0.3 V)    (5-bit trim[4:0])            (5 cells, C_L)    (clk, latches)         (SystemVerilog)   count[15:0], error
```

The analog blocks are hand-written SPICE on `nfet_01v8`, `pfet_01v8` and
`cap_mim_m3_1` in `spice/`, one block a file, with `spice/gorcdc.spice` as the
channel top. The decimator is `rtl/decimator.sv`. The real-number model of the
channel is `model/gorcdc_model.sv`. The measurements that the benches make
(dead time, the dead-time law, counting, the production trim, the noise
conversions and the spectrum) are the Python package `gorcdc/`.

Each ring cell has three 31 fF MIM units on its load node x, fed straight by
its trim-mirror output and emptied by one NMOS switch gated by the previous
phase. A 0.6/0.15 inverter detects the threshold, and a taper of three
inverters drives the phase; the second taper stage gates the feedback PMOS
that snaps x to the rail. We measure the dead time on each cell's own edges,
from x crossing the cell's own switching level (the x at which the second taper
stage flips while every x of the ring is tied to a slow ramp, in a run before
the ring runs) to the next phase falling, at five currents, and fit each
cell's delay as t_d + S/I_cell against its measured mirror current. The row's
figure is the worst cell's t_d.

While en is low the trim mirror parks its output gate lines about 0.3 V above
the mirror gate, so that switching them on at en disturbs the conveyor very
little, and the ring reaches its final period within 0.06% about 8 us after en
at 0 nA.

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

## Results

Figures from `signoff run signoff/gorcdc.toml` and `signoff run signoff/ccro.toml`
in the `.ci/run` of commit bd89ab6 in a clean clone (SIGNOFF OPEN for both,
every planted fault caught; the earlier run of a27fc98, before the trim's
search and the KLU solver, gave the same figures within 0.01 ns and 0.02 kHz), at the four corners of the specification (tt 1.8 V 27 C; ss
1.62 V -40 C and 85 C with passives high; ff 1.98 V 85 C with passives low).
The ring is simulated as its extracted layout (Magic, capacitance only) in
every bench; the conveyor, trim mirror and sampler are schematics with junction
areas and estimated wire loads.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| Span f(200 nA) - f(0) after trim | 392 to 408 kHz | 396.9 to 400.9 kHz | all four corners | ring extracted |
| Span after trim, 8 mismatch samples | 392 to 408 kHz | 396.4 to 402.6 kHz | tt | ring extracted |
| Production trim converges | 1 | 1 | all four corners | ring extracted |
| Span before trim, code 0 (reported) | none | 284.9 to 314.5 kHz | all four corners | ring extracted |
| Trim code found (reported) | none | 13 (ff_hot) to 19 (ss_hot), 15 at tt | all four corners | ring extracted |
| Dead time per cell, worst cell | at most 3 ns | 1.49 ns at tt, 2.74 at ss_hot, 1.61 at ff_hot; 6.23 at ss_cold, missed (pending) | all four corners | extracted |
| Oscillation start after enable, 1 and 20 pF | at most 20 us | 4.3 to 5.5 us | all four corners | ring extracted |
| Analog power, full-scale input, trimmed | at most 10 uW | 9.22 uW | tt | ring extracted |
| Decoded 0 to 200 nA step | at most 3% | 0.0 to 1.0% (1.0% at tt) | all four corners | ring extracted, decimator RTL |
| Conveyor loop phase margin, 1, 5 and 20 pF | at least 45 deg | 67.1 to 87.8 deg | all four corners | schematic |
| Model frequency against the channel, 0 to 200 nA | at most 1% | 0.046% at tt, 0.098% at ss_cold, 0.060% at ss_hot, 0.053% at ff_hot | all four corners | model against ring extracted |
| SNDR, 490 Hz, 100 nA peak on 100 nA | at least 50 dB | 54.24 dB at ss_hot; 49.03 dB at ss_cold, missed (pending) | ss_cold, ss_hot | model, noise estimated |
| SFDR, same tone | at least 52 dB | 55.14 dB at ss_hot; 49.31 dB at ss_cold, missed (pending) | ss_cold, ss_hot | model |
| SNDR at typical (stretch) | at least 56 dB | 56.71 dB | tt | model, noise estimated |
| Decimator bench, reset test, flow slack and violations | see the specification | not built yet (pending) | | |

Rows of our own:

| Row | Limit | Result | Source |
|---|---|---|---|
| Trim code at tt in the middle half | 8 to 23 | 15 | ring extracted |
| Period law's dead time over the cells' | 0.9 to 1.1 | 0.93 to 0.96; 0.46 at ff_hot, missed (pending) | extracted |
| Trim law range | at least 1.72 | 1.756 to 1.775 | schematic |
| Largest trim step | at most 2.6%, 2.0% at tt | 2.52% at ss_cold, 1.98% at tt | schematic |
| Smallest trim step | above 0 | 0.66 to 1.62%; -0.115% at ss_hot (code 7 to 8), missed (pending) | schematic |

Other figures of the same runs:

| Figure | Result | Bench |
|---|---|---|
| Law t_d that the model takes | 1.42 ns at tt, 5.95 at ss_cold, 2.55 at ss_hot, 0.74 at ff_hot | model |
| Law residual, five currents | 48 ppm at tt, 159 at ss_cold, 31 at ss_hot, 111 at ff_hot | model |
| Model's Q (scaled to the mirror's DC current) | 133 to 143 fC | model |
| HD2 of the tone against the law's prediction | -58.4 against -63.0 dB at tt, -49.3 against -50.4 at ss_cold, -55.2 against -57.8 at ss_hot | spectrum |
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

The decimator's own Icarus tests (`make test`) pass: 28,294 comparisons and a
reset test with no unknown output over 1,020 clocks.

## Layout

The ring and its C_L array are drawn in Magic by `layout/ccro.tcl`, which
`make layout` runs to write `build/layout/ccro.gds` (built in CI, never
committed). The fifteen 31 fF MIM units of the five cells sit in one 7 x 5
array with a ring of dummies, three units a cell placed so that each cell's
centroid is the array's centre (rows ABCDE, DEABC and CEBDA). The five cells
are drawn once and placed side by side in the order x0 x4 x1 x3 x2, so that no
phase route spans more than three cells, and every x route and every phase
route is drawn to the same length.

| Figure (`signoff run signoff/ccro.toml`, extracted) | Value |
|---|---|
| Area | 3430 um2 (64.5 x 53.2 um) |
| Wiring on x, per cell | 15.3 to 15.7 fF, couplings between x nets under 0.5 fF |
| Wiring on phi, per cell | 5.9 to 6.2 fF, couplings between phases under 0.4 fF |
| Wiring on y, a and b in each cell | 1.2, 1.2 and 1.7 fF |
| DRC (Magic full rules and the kit's KLayout deck), LVS | zero errors, match |

![ring layout](doc/ccro_layout.png)

## Sign-off

The project needs `signoff`, the machine's sign-off command. Its last line is
the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
that failed stands in `signoff/pending`, which CI prints.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/gorcdc.toml` | models | every row of the specification (the locked `signoff/gorcdc.limits.toml`) and rows of our own, with the ring simulated as its extracted layout and the other blocks as schematics |
| `signoff/ccro.toml` | analog | the drawn ring alone: DRC, LVS, extraction (capacitance only), and the dead time on the extracted ring (`signoff/ccro.limits.toml`) |

Planted faults, each a patch in `tests/faults/` whose first lines say that it
is a deliberate test bug:

| Fault | Patch | Must fail |
|---|---|---|
| trim bits 3 and 4 swapped in the MSB decode | `swapped_trim_bits.patch` | trim_law_steps (trimlaw bench) |
| threshold inverter drawn 0.42/0.35 instead of 0.6/0.15, in the schematic and the layout script | `weak_threshold_inverter.patch` | dead_time_ss_hot (ring bench, 5.90 ns at ss_hot) and sfdr_hot (spectrum bench through the model's t_d, 49.74 dB at ss_hot) |
| one C_L unit left unconnected in the layout script | `open_cl_unit.patch` | LVS (ccro.toml) |

The figures under the threshold-inverter slip are from the fault runs of the
CI of bd89ab6. Under the slip the ring bench stops at tt and ff_hot, where b
chatters in its level run, so the slip is judged at ss_hot
(doc/design_notes.rst).

## Use

| Command | What it does |
|---|---|
| `make` | the main job, about 5 minutes: at typical, the model takes its parameters from the transistor blocks (ring extracted), is trimmed as production does and converts the 490 Hz tone through the decimator RTL; prints the code, `sndr_db` and `sfdr_db` |
| `make step` | the whole transistor channel at typical, about 20 minutes: production trim, then the 0 to 200 nA step decoded by the decimator RTL in ngspice through Icarus, and the analog power |
| `make test` | what CI runs: installs numpy and pytest, runs pytest on the measurements and the model and the Icarus decimator and reset tests, builds the layout, then `signoff run` on every configuration in `signoff/` |
| `make layout`, `make layout-png` | the ring's GDS, and its picture in `doc/ccro_layout.png` |
| `make ring-parts` | the ring's supply current at tt and full scale, split into mirror outputs, threshold stage, feedback and taper (schematic, plain ngspice) |
| `make -j4 crossings` | each block's shortest bench at the six crossings of `sweeps/crossings.toml`, one bench at one crossing a job (outside CI, `doc/crossings.rst`) |
| `make mismatch` | 30 fixed-seed mismatch samples of the trim and ring benches at ss_cold, on `MISMATCH_CORES` cores (8 unless set; outside CI, `doc/mismatch.rst`) |
| `signoff sim signoff/gorcdc.toml BENCH --corner tt` | one bench at one corner, while designing |

The tools are the ones on this machine: ngspice 45 with its Icarus co-simulation
(`d_cosim`, `ivlng`), Icarus Verilog, Magic, KLayout, Python 3 with numpy and
pytest, and `signoff`.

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

## CI time

The whole `.ci/run` of commit bd89ab6 in a clean clone beside this one, with
an empty HOME and nothing else running
(`HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run`), exited 0 after
22.1 min of wall time and 137.7 min of CPU (user 8,190 s, system 71 s), inside
the plan's 180 minutes of CPU and 35 minutes of wall time on 8 cores. The run
of 297a5c0, which changed only documents after it, took 130.7 min of CPU and
21.4 min, and that of a27fc98 before it 210.8 min and 32.5 min. Two changes made the
difference: the production trim now counts one code fewer in most parts
(doc/design_notes.rst), and every transient runs on the KLU solver, which gave
the same ring and channel figures as the sparse solver within a few ppm at tt
and 10 to 16% less CPU. The warm start-up runs are 20 us and the cold start
100 us. Bench by bench, from `signoff sim` runs of bd89ab6 at one corner on
this machine (user and system time, two or three runs sharing the cores):

| Bench | CPU a run | Runs in CI |
|---|---|---|
| channel | 10.8 min at tt (trim of three codes, then the 249 us step) | 4 corners |
| trim, span_mismatch | 2.7 min a sample | 8 samples at tt |
| model | 4.6 min at tt | 4 corners |
| ring | 2.4 min at ss_cold | 4 corners in each configuration, 1 more in the dead-time fault |
| spectrum | 2.5 min at tt | 3 corners, 1 more in the sfdr fault |
| startup | 2.2 min at ss_hot (both sensors) | 4 corners |

The channel bench no longer reads the first valid data word after the step:
that word comes 375 clocks after en, and waiting for it made the step run 377
instead of 249 us. The decimator's data path is checked by its Icarus tests
but no longer on the transistor channel's own patterns.

## Documents

- `doc/design_review.rst`: the review of the plan, with the test or run that covers each finding.
- `doc/design_notes.rst`: the design failures met so far, with cause and fix, and the attempts at the ss_cold dead time.
- `doc/crossings.rst`: the crossing runs.
- `doc/mismatch.rst`: the 30-sample mismatch runs at ss_cold.
