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
channel top. The decimator is `rtl/decimator.sv`. The measurements that the
benches make (dead time, the dead-time law, counting and the production trim)
are the Python package `gorcdc/`.

Each ring cell has three 31 fF MIM units on its load node x, fed straight by
its trim-mirror output and emptied by one NMOS switch gated by the previous
phase. A 0.6/0.15 inverter detects the threshold, and a taper of three
inverters drives the phase; the second taper stage gates the feedback PMOS
that snaps x to the rail. We measure the dead time on each cell's own edges,
from x crossing the cell's own switching level (the x at which the second taper
stage flips while every x of the ring is tied to a slow ramp, in a run before
the ring runs) to the next phase falling, at five
currents, and fit each cell's delay as t_d + S/I_cell against its measured
mirror current. The row's figure is the worst cell's t_d.

## Results

Figures from `signoff run signoff/gorcdc.toml` and `signoff run signoff/ccro.toml`
in the `.ci/run` of commit 0a8edce (SIGNOFF OPEN for both), at the four
corners of the specification (tt 1.8 V 27 C; ss 1.62 V -40 C and 85 C with
passives high; ff 1.98 V 85 C with passives low). The ring is simulated as its
extracted layout (Magic, capacitance only) in every bench; the conveyor, trim
mirror and sampler are schematics with junction areas and estimated wire loads.
The model, spectrum, decimator sign-off bench and flow are not built yet.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| Span f(200 nA) - f(0) after trim | 392 to 408 kHz | 397.2 to 401.3 kHz | all four corners | ring extracted |
| Span after trim, 8 mismatch samples | 392 to 408 kHz | 397.0 to 403.4 kHz | tt | ring extracted |
| Production trim converges | 1 | 1 | all four corners | ring extracted |
| Span before trim, reset code 0 (reported) | none | 285.0 to 314.6 kHz | all four corners | ring extracted |
| Trim code found (reported) | none | 13 (ff_hot) to 19 (ss_hot), 15 at tt | all four corners | ring extracted |
| Trim code at tt in the middle half (our row) | 8 to 23 | 15 | tt | ring extracted |
| Dead time per cell, worst cell | at most 3 ns | 1.46 ns at tt, 2.71 at ss_hot, 1.62 at ff_hot; 6.18 at ss_cold, missed (pending) | all four corners | extracted |
| Period law's dead time over the cells' (our row) | 0.9 to 1.1 | 0.97 at tt, 0.96 at ss_cold, 0.93 at ss_hot; 0.45 at ff_hot, missed (pending) | all four corners | extracted |
| Oscillation start after enable, 1 and 20 pF | at most 20 us | 6.2 to 10.0 us | all four corners | ring extracted |
| Analog power, full-scale input, trimmed | at most 10 uW | 9.23 uW | tt | ring extracted |
| Decoded 0 to 200 nA step, typical | at most 3% | 1.0% | tt | ring extracted, decimator RTL |
| Decoded 0 to 200 nA step | at most 3% | 0.0 to 1.0% | all four corners | ring extracted, decimator RTL |
| Conveyor loop phase margin, 1, 5 and 20 pF | at least 45 deg | 67.1 to 87.8 deg | all four corners | schematic |
| Model agreement, SNDR, SFDR, SNDR at typical | see the specification | not built yet (pending) | | model |
| Decimator bench, reset test, flow slack and violations | see the specification | not built yet (pending) | | |

Other figures of the same runs:

| Figure | Result | Bench |
|---|---|---|
| Law residual, five currents 200 to 400 nA | 66 ppm at tt, 170 at ss_cold, 42 at ss_hot, 115 at ff_hot | ring |
| Q fitted by the law, and its ratio to C_MIM V_sw | 100 to 110 fC, 1.28 to 1.41 | ring |
| Switching level V_sw, each cell on a slow ramp in the ring | 0.7365 V at ss_cold to 0.8980 V at ff_hot, alike in the five cells | ring |
| Ring current at tt, code 15, 400 nA into the mirror | 4.31 uA, of which 1.68 uA mirror outputs | ring |
| First valid word after the high window, against 15625 times the counted steps per clock | -0.08 to +0.07% | channel |
| Counted against timed steps, 100-clock windows | -0.30 to +0.56 steps | channel |
| Cold start, iref and en together (gates nothing) | 54 to 81 us | startup |

The front end (`signoff sim signoff/gorcdc.toml frontend`, schematic, commit
9852b6b; CI runs it at every corner through the stretch rows
conveyor_nonlinearity and mirror_nonlinearity, which gate nothing): conveyor
gain error -0.002 to -0.003% and nonlinearity 0.0002% over 0 to 200 nA, V_IN
296 to 337 mV, and the trim mirror's output ratio between
400 and 200 nA in 0.21 to 0.30% below its input ratio. That compression is why
the law is fitted against each cell's measured current and not against the
input current. `make ring-parts` (schematic, tt, code 15, 400 nA) splits the
ring current into 1.68 uA of mirror outputs, 1.31 uA in the threshold
inverters, 0.70 uA of feedback and 0.55 uA in the taper stages.

Outside CI, `make -j4 crossings` ran each block's shortest bench at the six
crossings of supply, temperature and passives (doc/crossings.rst): the trim
converged and the channel converted at all six (codes 6 to 23), start-up and
phase margin were met, the dead time missed at ss with 1.62 V and -40 C
(5.90 ns) and the law agreement at ff and 85 C with 1.62 V (0.78 and 0.80);
the ring at ff with 1.98 V and -40 C gave no figure, its DC sweep stalled. `make mismatch`
(doc/mismatch.rst) gave a span of 396.6 to 403.4 kHz over 30 trim samples at
ss_cold. Its first ring run stopped after 12 of 30 samples, two of them stalled
the same way, so the ring bench now reads each cell's own switching level from
a slow ramp in the ring, with no DC sweep (doc/design_notes.rst). With it,
`signoff sim` of the ring (extracted) gave 1.46 ns at tt and 6.18 ns at
ss_cold, a worst cell of 6.11 to 10.21 ns over all 30 ss_cold mismatch samples
(law agreement 0.955 to 0.961), and ended at ff with 1.98 V and -40 C: 1.63 ns,
law agreement 0.37.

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
| `signoff/gorcdc.toml` | models | every row of the specification (the locked `signoff/gorcdc.limits.toml`) and two rows of our own, with the ring simulated as its extracted layout and the other blocks as schematics |
| `signoff/ccro.toml` | analog | the drawn ring alone: DRC, LVS, extraction (capacitance only), and the dead time on the extracted ring (`signoff/ccro.limits.toml`) |

Planted faults, each a patch in `tests/faults/` whose first lines say that it
is a deliberate test bug: trim bits 3 and 4 swapped in the decode (against the
span row) and one C_L unit left unconnected in the layout script (against
LVS). The weakened feedback device is not planted, because it does not move
the dead time in this cell (`doc/design_notes.rst`), and stands in
`signoff/pending`.

## Use

| Command | What it does |
|---|---|
| `make` | the main job: production trim at typical, then the whole channel (ring extracted, other blocks as transistors, decimator RTL in ngspice through Icarus) decodes a 0 to 200 nA step; prints the trim code, the decoded steps and `step_error_pct` |
| `make test` | what CI runs: installs numpy and pytest, runs pytest on the measurements and the Icarus decimator and reset tests, builds the layout, then `signoff run` on every configuration in `signoff/` |
| `make layout`, `make layout-png` | the ring's GDS, and its picture in `doc/ccro_layout.png` |
| `make ring-parts` | the ring's supply current at tt and full scale, split into mirror outputs, threshold stage, feedback and taper (schematic, plain ngspice) |
| `make -j4 crossings` | each block's shortest bench at the six crossings of `sweeps/crossings.toml`, one bench at one crossing a job (outside CI, `doc/crossings.rst`) |
| `make mismatch` | 30 fixed-seed mismatch samples of the trim and ring benches at ss_cold, on `MISMATCH_CORES` cores (8 unless set; outside CI, `doc/mismatch.rst`) |
| `signoff sim signoff/gorcdc.toml BENCH --corner tt` | one bench at one corner, while designing |

The tools are the ones on this machine: ngspice 45 with its Icarus co-simulation
(`d_cosim`, `ivlng`), Icarus Verilog, Magic, KLayout, Python 3 with numpy and
pytest, and `signoff`.

## Benches

| Bench | Kind | Prints | CPU time at tt |
|---|---|---|---|
| ring | deck; ring fed by the trim mirror at code 15 (input swept 200 to 400 nA), loaded by the sampler; a first run with every x tied to a slow ramp gives each cell's switching level | dead_time_ns (worst cell), each cell's dead time, switching_level_v and each cell's level, switching_offset_mv, f and I_cell at five currents, law_dead_time_ns, law_ratio, law_residual_ppm, q_fc, q_over_cmim_vsw, mirror_outputs_ua, ring_total_ua | 8.9 min with 24 us runs at every current (now 17 to 24 us) |
| trim | command; DC law of all 32 codes, then the production trim on the whole channel | span_khz (timed), span_counted_khz, span_untrimmed_khz, code, converged, law_max_step_pct, law_range | 7.0 min (each of the 8 mismatch samples at tt runs it again) |
| channel | command; production trim, then the whole channel with the decimator RTL (d_cosim, Icarus) through a 0 to 200 nA step | step_error_pct, steps_low, steps_high, count_minus_timed_steps, first_word_error_pct; fails on a raised error flag | 21 min |
| startup | deck; whole channel, en step at 0 nA with 1 and 20 pF, and a cold start (iref and en together) with 20 pF | start_us, cold_start_us | 6.6 min for both sensors with a cold start at each (now at 20 pF only) |
| power | command; production trim, then the whole channel at 200 nA | analog_uw | 6.3 min |
| loop | deck; AC loop gain of the conveyor loaded by the trim mirror | phase_margin_deg | 2 s for three sensors |
| frontend | deck; DC sweep of the conveyor into the trim mirror, 0 to 200 nA | gain_error_pct, conveyor_nonlinearity_pct, vin_mv, mirror_nonlinearity_pct, mirror_ratio_400_200, mirror_compression_pct | 1 s |

CPU times are user time of `signoff sim signoff/gorcdc.toml BENCH --corner tt` on
this machine while other runs shared its eight cores, so they are upper bounds.
The whole of `.ci/run` for commit df9063d passed on the CI machine in 3,244 s
(54 min), within its 120-minute limit.

The whole of `.ci/run` for commit 0a8edce, in a fresh clone with an empty HOME
on this machine, took 41.4 min of wall time and 232.8 min of CPU (user
13,868 s and system 99 s, from `/usr/bin/time -v`); two single-thread ngspice
runs of another folder shared the machine for about 8 minutes of it. Its CPU
by part, summed over every process that ran in the clone from `/proc`, read
every 2 s (229.9 min in all; a process's last 2 s can be missed):

| Part | Runs | CPU (min) |
|---|---|---|
| channel: whole-channel step with the decimator (d_cosim) | 4 corners | 59.2 |
| channel: its production trim | 4 corners | 19.9 |
| trim, span_mismatch row | 8 samples at tt | 46.9 |
| trim | 4 corners | 23.0 |
| planted fault swapped_trim_bits (trim bench) | 4 corners | 27.1 |
| startup | 4 corners, 2 sensors | 18.2 |
| ring, ccro.toml | 4 corners | 14.1 |
| ring, gorcdc.toml | 4 corners | 13.4 |
| power: its production trim | tt | 6.0 |
| power: whole channel at 200 nA | tt | 0.6 |
| the rest (loop, DC runs, layout, DRC, LVS, Python, Icarus tests) | | 1.5 |

The production trim, which runs the whole channel at 0 and 200 nA for three to
five codes, takes 123 of the 230 minutes, in the trim bench and inside the
channel and power benches, since benches share no results. The next `.ci/run`,
of commit a47cb54 (two stretch rows added, each a DC run of about a second),
took 45.6 min of wall time and 257.6 min of CPU (user 15,350 s, system 107 s)
with nothing else running, and that of deb94ef, which changed only this file
and signoff/pending, 40.7 min and 230.0 min (user 13,704 s, system 94 s). The
same work thus varies by about 10% in CPU time on this machine. Every total
is over the plan's 3 hours of CPU, so on a 2-core machine the run would need
about 2 hours, at the 120-minute limit; it stands in signoff/pending (ci-cpu).

Where the channel transient spends its time was read from the first 60 us of
the ss_cold channel deck of that run, in plain ngspice on one thread:

| Variant | CPU (s) | Time points |
|---|---|---|
| as the bench runs it | 94.6 | 45,571 |
| without the decimator's co-simulation and its input bridges | 73.0 | 37,241 |
| with a 5 ns step limit in place of 3 ns | 90.3 | 38,227 |

A time point costs about 2 ms whichever way, so the analog circuit itself
takes most of the time; the co-simulation adds about 30% and the step limit
about 5%. Cutting the channel run therefore needs fewer time points or a
smaller matrix, and neither has been tried.

## Documents

- `doc/design_review.rst`: the review of the plan, with the test or run that covers each finding.
- `doc/design_notes.rst`: the design failures met so far, with cause and fix, and the attempts at the ss_cold dead time.
- `doc/crossings.rst`: the crossing runs.
- `doc/mismatch.rst`: the 30-sample mismatch runs at ss_cold.
