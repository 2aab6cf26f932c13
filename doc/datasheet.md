# gorcdc datasheet

gorcdc is a current-to-digital converter hard macro for SKY130. It converts a
0 to 200 nA photodiode or electrochemical-cell current into a 17-bit word at
8 kS/s. The aim is 50 dB SNDR in a 2 kHz band on less than 10 uW. The input
current, plus a 200 nA bias, drives a five-cell dead-time-linearised
current-controlled ring oscillator (CCRO). The ring's phases are sampled at the
1 MHz clock and counted, and a sinc2 decimator turns the count into the output
word.

```
 iin ──► conveyor ──(I_IN + I_B)──► trim_mirror ──5 × I_cell──► ccro ──phi[4:0]──► sampler ──ph[4:0]──► decimator ──► data[16:0], valid
 iref ─┘ (+200 nA, V_IN ≈ 0.3 V)    (5-bit trim[4:0])            (5 cells, C_L)    (clk, latches)         (SystemVerilog)   count[15:0], error
                                         ▲                       ▲                                          │ ◄── en (two-flop synchroniser)
                                         └───────────────────────┴──────────────── ring_en ─────────────────┘
```

The ring runs at f = 1/(5 (Q/I_cell + t_d)) with I_cell = α(code) (I_IN + 200 nA),
where Q is the charge that a cell takes to reach its switching level and t_d is
its dead time. The production trim sets the code so that f(200 nA) - f(0) is
400 kHz, which is 2 kHz/nA at the input. This holds at the supply and
temperature at which the trim is run. With the code held, the span moves with
vdda and temperature by more than 2%. The ring advances five phase steps a
period, and the decimator gives data = 15625 for every step a clock, so
data = f / 12.8 Hz. For example, the trimmed part at tt runs at 394.9 kHz at
0 nA and 792.0 kHz at 200 nA, which gives data of about 30,850 and 61,880. The
offset f(0) is not trimmed.

Each ring cell has three 31 fF MIM units on its load node x, fed straight by
its trim-mirror output and emptied by one NMOS switch gated by the previous
phase. A 0.6/0.15 inverter detects the threshold, and a taper of three
inverters drives the phase. The second taper stage gates the feedback PMOS
that snaps x to the rail. The dead time is measured on each cell's own edges,
from x crossing the cell's own switching level to the next phase falling, at
five currents, and each cell's delay is fitted as t_d + S/I_cell against its
measured mirror current. The dead-time row takes the worst cell.

en passes a two-flop synchroniser in the decimator, whose output (ring_en)
releases the trim mirror and the ring, and the decimator counts from the first
sampled pattern that leaves the ring's preset (doc/decimator.rst). While
ring_en is low the trim mirror parks its output gate lines about 0.3 V above
the mirror gate, so that switching them on disturbs the conveyor very little,
and the ring reaches its final period within 0.06% about 8 us after ring_en at
0 nA.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V, and ground |
| vccd, vssd | supply | decimator supply and ground |
| iin | in | sensor current, 0 to 200 nA drawn out of the pin at about 0.3 V (n-well photodiode to ground) |
| iref | in | 200 nA reference sourced into the pin; with no iref and en low, every block is off |
| en | in | enable, active high, from a register on any clock; after the decimator's two-flop synchroniser it starts the ring, the trim-mirror outputs and the count |
| trim[4:0] | in | trim code, 0 (least ring current) to 31 |
| clk | in | 1 MHz clock |
| rst_n | in | reset, active low |
| data[16:0], valid | out | 8 kS/s output word and its strobe |
| count[15:0] | out | phase counter, read by the production trim |
| error | out | sticky flag, set by an illegal phase pattern |

## Operating conditions

| Parameter | Value |
|---|---|
| Analog supply vdda | 1.62 to 1.98 V, 1.8 V typical |
| Temperature | -40 to 85 C |
| Clock | 1 MHz (the testbenches drive it through 50 Ω with 2 ns edges) |
| Reference current iref | 200 nA |
| vdda and iref present before en rises | at least 100 us |
| Input current iin | 0 to 200 nA |
| Input voltage V_IN | 0.3 V nominal, 0.2 to 0.4 V |
| Sensor capacitance on iin | 1 to 20 pF |
| Output rate, band | 8 kS/s (clk / 125), 2 kHz |

With en low and iref on for at least 100 us, the conveyor and the trim diode
are biased, so the ring starts at once. When iref and en rise together, the
ring misses the 20 us start-up row and settles only 54 (tt) to 83 us (ss_hot)
after en (startup bench, ring extracted, CI of cafa20b, plotted below).

Take en low before removing iref; every block is then off. With en high and
the iref pin left open, the channel is not off, and its supply current can
rise above the operating figure.

Inputs above about 250 nA alias.

## Results

The figures below are from `signoff run signoff/gorcdc.toml` in the `.ci/run`
of commit cafa20b in a clean clone, at the four corners of the specification:

| Corner | Process | vdda | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal |
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |

The Source column says what each figure was simulated on:

| Source | Meaning |
|---|---|
| ring extracted | the whole channel in transistors, with the ring as its extracted layout (Magic, capacitance only) and the conveyor, trim mirror and sampler as schematics with junction areas and estimated wire loads |
| extracted | the ring bench on the extracted ring, fed by the schematic trim mirror |
| schematic | schematic blocks alone (conveyor loop, trim-mirror DC runs) |
| model | the real-number model, with its parameters taken from transistor runs at the same corner (ring extracted, the other blocks schematic) |
| noise estimated | ngspice devices are silent in transient, so the model adds seeded noise sized from .noise runs, and the figure is an estimate |

A dash marks a corner where the row is not judged.

### Rows of the specification

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source | Run |
|---|---|---|---|---|---|---|---|
| Span f(200 nA) - f(0) after trim, trim run at each corner (kHz) | 392 to 408 | 397.1 | 400.9 | 399.3 | 396.9 | ring extracted | CI of cafa20b |
| Span after trim, trim run at each corner, 8 mismatch samples (kHz) | 392 to 408 | 396.4 to 402.6 | – | – | – | ring extracted | CI of cafa20b |
| Production trim converges | 1 | 1 | 1 | 1 | 1 | ring extracted | CI of cafa20b |
| Span before trim, code 0 (kHz, reported) | none | 304.4 | 302.4 | 284.9 | 314.5 | ring extracted | CI of cafa20b |
| Trim code found (reported) | none | 15 | 16 | 19 | 13 | ring extracted | CI of cafa20b |
| Dead time per cell, worst cell (ns) | at most 3 | 1.49 | 6.23, not met | 2.74 | 1.61 | extracted | CI of cafa20b |
| Oscillation start after ring_en (two clocks after the en pin), 1 pF / 20 pF sensor (us) | at most 20 | 4.47 / 4.96 | 4.35 / 4.34 | 5.48 / 5.47 | 4.46 / 4.93 | ring extracted | CI of cafa20b |
| Analog power, full-scale input, trimmed (uW) | at most 10 | 9.22 | – | – | – | ring extracted | CI of cafa20b |
| Decoded 0 to 200 nA step, error against the ideal span, typical (%) | at most 3 | 0.5 | – | – | – | ring extracted, decimator RTL | CI of cafa20b |
| Decoded 0 to 200 nA step, error against the ideal span (%) | at most 3 | 0.5 | 0.0 | 0.5 | 0.0 | ring extracted, decimator RTL | CI of cafa20b |
| Conveyor loop phase margin, 1 / 5 / 20 pF sensor (deg) | at least 45 | 87.4 / 84.0 / 72.5 | 87.8 / 85.4 / 76.7 | 87.7 / 84.4 / 72.9 | 86.8 / 82.1 / 67.1 | schematic | CI of cafa20b |
| Model frequency against the transistor channel, five currents (%) | at most 1 | 0.046 | 0.098 | 0.060 | 0.053 | model against ring extracted | CI of cafa20b |
| SNDR in 2 kHz, 490 Hz 100 nA peak tone on 100 nA (dB) | at least 50 | – | 49.04, not met | 54.25 | – | model, noise estimated | CI of cafa20b |
| SFDR, same tone (dB) | at least 52 | – | 49.32, not met | 55.13 | – | model | CI of cafa20b |
| SNDR at typical, stretch (dB) | at least 56 | 56.70 | – | – | – | model, noise estimated | CI of cafa20b |
| Decimator self-checking bench, failed comparisons | 0 | 0 | – | – | – | decimator RTL with the model | CI of cafa20b |
| Decimator outputs compared with the reference | at least 100 | 129,965 | – | – | – | decimator RTL with the model | CI of cafa20b |
| Unknown outputs after reset | 0 | 0 | – | – | – | decimator RTL | CI of cafa20b |
| Decimator worst setup and hold slack, slow and fast, 5% derate (ns) | at least 0 | 0.112 | – | – | – | routed, OpenROAD | CI of cafa20b |
| Decimator routing violations | 0 | 0 | – | – | – | routed, OpenROAD | CI of cafa20b |

The eight mismatch samples at tt gave 402.06, 402.62, 396.46, 396.97, 396.38,
401.25, 401.20 and 396.89 kHz. The decimator and flow rows are judged once,
since no analog corner bears on them.

### Rows of our own

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source | Run |
|---|---|---|---|---|---|---|---|
| Trim code found at typical, middle half of the range | 8 to 23 | 15 | – | – | – | ring extracted | CI of cafa20b |
| Mirror gain at code 31 over code 0 | at least 1.72 | 1.763 | 1.756 | 1.774 | 1.775 | schematic | CI of cafa20b |
| Largest gain step between neighbouring codes (%) | at most 2.6 | 1.975 | 2.522 | 2.195 | 2.057 | schematic | CI of cafa20b |
| Largest gain step, typical (%) | at most 2.0 | 1.975 | – | – | – | schematic | CI of cafa20b |
| Smallest gain step between neighbouring codes (%) | above 0 | 1.059 | 1.62 | -0.115, not met | 0.66 | schematic | CI of cafa20b |
| Period law's dead time over the mean cell dead time | 0.9 to 1.1 | 0.962 | 0.955 | 0.934 | 0.463, not met | extracted | CI of cafa20b |
| Dead time per cell at ss_hot (ns) | at most 3 | – | – | 2.74 | – | extracted | CI of cafa20b |
| SFDR at ss_hot (dB) | at least 52 | – | – | 55.13 | – | model | CI of cafa20b |
| Conveyor gain nonlinearity, 0 to 200 nA (%, reported) | none | 0.00016 | 0.00017 | 0.00016 | 0.00016 | schematic | CI of cafa20b |
| Mirror gain nonlinearity, 0 to 200 nA (%, reported) | none | 0.025 | 0.021 | 0.021 | 0.031 | schematic | CI of cafa20b |

### Rows not met

| Row | Corner | Figure | Cause |
|---|---|---|---|
| Dead time per cell | ss_cold; also not met at typical process, -40 C and 1.62 V | 6.23 ns at ss_cold | At 1.62 V and -40 C, Vtn + \|Vtp\| is above the supply at ss, so the threshold inverter trips in weak inversion and lags the ramp. At typical process it is close to the supply. |
| SNDR | ss_cold | 49.04 dB | Set by the second harmonic, which follows from the dead time at ss_cold (the model's law takes 5.95 ns). |
| SFDR | ss_cold | 49.32 dB | The second harmonic. The row needs a law dead time under about 5 ns. |
| Smallest gain step | ss_hot | -0.115 % | From code 7 to 8, the first MSB segment adds slightly less than the three LSB units take away, because the units, single long devices, take a larger share of the diode at ss_hot. |
| Period law over cell dead time | ff_hot | 0.463 | Charge coupled from the taper onto x just before the switching level moves time between the ramp and the cell delay with the current. |

The attempts made so far on each are recorded in doc/design_notes.rst.

## Layout

The ring and its C_L array are drawn in Magic by `layout/ccro.tcl`, which
`make layout` runs to write `build/layout/ccro.gds`. The fifteen 31 fF MIM
units of the five cells sit in one 7 x 5 array with a ring of dummies, three
units a cell placed so that each cell's centroid is the array's centre (rows
ABCDE, DEABC and CEBDA). The five cells are drawn once and placed side by side
in the order x0 x4 x1 x3 x2, so that no phase route spans more than three
cells, and every x route and every phase route is drawn to the same length.

| Figure (`signoff run signoff/ccro.toml` and its extracted netlist, CI of cafa20b) | Value |
|---|---|
| Area | 3430 um2 (64.5 x 53.2 um) |
| Wiring on x, per cell | 15.3 to 15.7 fF, couplings between x nets under 0.5 fF |
| Wiring on phi, per cell | 5.9 to 6.2 fF, couplings between phases under 0.4 fF |
| Wiring on y, a and b in each cell | 1.2, 1.2 and 1.7 fF |
| DRC (Magic full rules and the kit's KLayout deck), LVS | zero errors, match |

![ring layout](ccro_layout.png)

The decimator goes through the kit's stock OpenROAD flow on sky130hd
(`flow/run.sh`, `make flow`) with its slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) Liberty and a 5% derate, early and late. Both corners are timed
with the flow's one extraction at nominal RC.

| Figure (flow bench, routed, CI of cafa20b) | Value |
|---|---|
| Cells | 819 (127 flops, 12 hold delay cells), plus taps and fill |
| Die | 130.4 x 130.4 um |
| Setup slack, slow / fast | 487.8 / 489.4 ns at 1 MHz |
| Hold slack, slow / fast | 0.589 / 0.112 ns (the worst is the synchroniser's second flop at the fast corner, with 0.1 ns of hold uncertainty) |
| Routing violations | 0 |

## Plots

The plots in doc/plots/ are made by `python3 doc/plots.py BUILD` from the run
folder of `signoff run signoff/gorcdc.toml` (here the CI of cafa20b), and each
PNG names that folder in its metadata.

![model and transistors](plots/model_frequency.png)

Ring frequency of the whole transistor channel (ring extracted) and of the
model at code 15, at five input currents and every corner, with the model's
error on the right (model bench).

![spectrum](plots/spectrum.png)

Output spectrum of the 490 Hz, 100 nA peak tone on 100 nA at the two slow
corners, 4,096 words of the model through the decimator RTL with estimated
noise (spectrum bench). The second harmonic at 980 Hz sets the SFDR at both.

![trim](plots/trim.png)

Span before trim (code 0) and after the production trim, and the code that the
trim found, at every corner (channel bench).

![start-up](plots/startup_warm.png)

phi0 after ring_en rises at 0 nA, with 1 and 20 pF on iin, and the time at
which the ring's period settles within 2% (startup bench). The record ends
19 us after ring_en.

![cold start](plots/startup_cold.png)

phi0 when iref and en rise together with 20 pF on iin, a cold start that no
row judges, with the time at which the ring's period settles within 2%.
