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
                                         ▲                       ▲                                          │ ◄── en (two-flop synchroniser)
                                         └───────────────────────┴──────────────── ring_en ─────────────────┘
```

The analog blocks are hand-written SPICE on `nfet_01v8`, `pfet_01v8` and
`cap_mim_m3_1` in `spice/`, one block a file, with `spice/gorcdc.spice` as the
channel top. The ring and its C_L array are drawn in Magic by
`layout/ccro.tcl`. The decimator is `rtl/decimator.sv`, and the real-number
model of the channel is `model/gorcdc_model.sv`. The measurements that the
benches make (dead time, the dead-time law, counting, the production trim, the
noise conversions and the spectrum) are the Python package `gorcdc/`.

## Results

The datasheet (doc/datasheet.md) gives every row at every corner, with its
run and source. In short, from the `.ci/run` of commit cafa20b in a clean clone
(SIGNOFF OPEN for both configurations, every planted fault caught), over the
four corners of the specification (tt 1.8 V 27 C; ss 1.62 V -40 C and 85 C
with passives high; ff 1.98 V 85 C with passives low):

| Row | Limit | Result | Source |
|---|---|---|---|
| Span f(200 nA) - f(0) after trim, trim run at each corner | 392 to 408 kHz | 396.9 to 400.9 kHz; 396.4 to 402.6 kHz over 8 mismatch samples at tt | ring extracted |
| Production trim converges | yes | yes, codes 13 to 19 (15 at tt) | ring extracted |
| Dead time per cell, worst cell | at most 3 ns | 1.49 to 2.74 ns; 6.23 ns at ss_cold, not met | ring extracted |
| Oscillation start after ring_en (two clocks after the en pin) | at most 20 us | 4.3 to 5.5 us | ring extracted |
| Analog power, full scale, tt | at most 10 uW | 9.22 uW | ring extracted |
| Decoded 0 to 200 nA step | at most 3% | 0.0 to 0.5% | ring extracted, decimator RTL |
| Model frequency against the channel | at most 1% | 0.046 to 0.098% | model against ring extracted |
| SNDR, 490 Hz tone, slow corners | at least 50 dB | 54.25 dB at ss_hot; 49.04 dB at ss_cold, not met | model, noise estimated |
| SFDR, same tone | at least 52 dB | 55.13 dB at ss_hot; 49.32 dB at ss_cold, not met | model |
| SNDR at typical (stretch) | at least 56 dB | 56.70 dB | model, noise estimated |
| Decimator testbench, failed comparisons | 0 | 0 of 129,965 | decimator RTL with the model |
| Unknown outputs after reset | 0 | 0 | decimator RTL |
| Decimator slack, slow and fast, 5% derate | at least 0 ns | 0.112 ns (hold, fast corner) | routed, OpenROAD |
| Decimator routing violations | 0 | 0 | routed, OpenROAD |

The dead time, SNDR and SFDR rows miss at ss_cold, where Vtn + |Vtp| is above
the 1.62 V supply at -40 C and the threshold inverter lags the ramp. The dead
time row is also not met at typical process, -40 C and 1.62 V, where
Vtn + |Vtp| is close to the supply. Two rows of our own miss as well: the
period law's dead time against the cells' at ff_hot (0.46 against 0.9 to 1.1),
and one trim step of -0.115% at ss_hot.
`signoff/pending` lists each with its best figure and reason, and
doc/design_notes.rst has the attempts.

## Use

| Command | What it does |
|---|---|
| `make` | the main job, about 5 minutes: at typical, the model takes its parameters from the transistor blocks (ring extracted), is trimmed as production does and converts the 490 Hz tone through the decimator RTL; prints the code, `sndr_db` and `sfdr_db` |
| `make test` | what CI runs: pytest on the measurements, the model and the plot script, the ring's layout, then `signoff run` on every configuration in `signoff/` |

doc/verification.md lists the benches, the planted faults and the other
make targets.

## Tools

The tools are the ones on this machine: ngspice 45 with its Icarus
co-simulation (`d_cosim`, `ivlng`), Icarus Verilog, Magic, KLayout,
OpenROAD-flow-scripts with OpenROAD and Yosys (`$FLOW_HOME`), Python 3 with
numpy and pytest (and matplotlib for `make plots`), and `signoff`, the
machine's sign-off command. Its last line is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that all that failed stands in
`signoff/pending`, which CI prints.

The whole `.ci/run` took 121.9 minutes of CPU and 19.5 minutes of wall time on
8 cores in a clean clone for cafa20b, and 164.4 and 25.9 minutes for 006dcc5,
which changed only documents (doc/ci_time.md), against 180 and 35. For
29f765b and 28f656b, changes to documents alone, it took 163.9 and 26.1
minutes, and 171.9 and 26.6 minutes (`/usr/bin/time -v`, empty HOME). The CPU
time of the same circuits thus spans 121.9 to 171.9 minutes, close to the
budget.

## Documents

- `doc/datasheet.md`: pins, operating conditions, every row at every corner, plots and layout.
- `doc/verification.md`: sign-off configurations, benches, model, planted faults and make targets.
- `doc/decimator.rst`: the decimator's operation and its testbench.
- `doc/design_review.rst`: the review of the plan, with the test or run that covers each finding.
- `doc/design_notes.rst`: the design failures met so far, with cause and fix, and the attempts at the ss_cold dead time.
- `doc/ci_time.md`: CI time and each bench's CPU time.
- `doc/crossings.rst` and `doc/mismatch.rst`: the crossing runs and the 30-sample mismatch runs at ss_cold.
