* gorcdc five-cell dead-time-linearised current-controlled ring oscillator

* One cell. The trim-mirror output charges x straight from its drain, and
* the discharge switch gated by the previous phase is the only switch on x.
.subckt ccro_cell vdda vssa x prev phi preset_p preset_n

* load, 3 x 31 fF MIM units (top plate on x)
* Three units rather than four: Q falls to about 92 fC, so the mirror outputs are
* drawn 0.86 as wide and the ring draws about 0.55 uA less at the same span.
xc1 x vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc2 x vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc3 x vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8

* discharge switch
* 4/0.5: empties C_L below V_TH in 0.3 ns against the feedback device; the long channel keeps its leakage off x at ff and 85 C, where it bends the law
xdis x prev vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold inverter
* 0.6/0.15 each: trip point near mid-supply. Its crossover flows through the last few hundred mV
* of every ramp and is about a third of the ring current at tt, so it is kept this narrow.
xtn y x vssa vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xtp y x vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* taper, first stage
* P 1/0.15 over N 0.42/0.15: high trip, so it answers the first part of y's fall. At 1 um the
* PMOS carries about 3 times the current per um of a 0.42 um one in weak inversion, for less load on y.
xan a y vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xap a y vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* taper, second stage, gates the feedback
* N 0.6/0.15: a 0.42 um NMOS carries 3 to 6 times less per um near threshold at ss and -40 C
xbn b a vssa vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xbp b a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* taper, output stage
* 1/0.15 and 2/0.15: drives the next discharge gate, a sampler input and the phase wire
xcn phi b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp phi b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* positive feedback
* 1/0.5: snaps x to vdda once b falls; the long channel keeps its off-state leakage into x small at ff and 85 C
xfb x b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preset, both kinds in every cell so that the five loads stay alike
* 0.42/0.5: only holds the state while en is low; long for low leakage
xpp x preset_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpn x preset_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends ccro_cell

.subckt ccro vdda vssa en x0 x1 x2 x3 x4 phi0 phi1 phi2 phi3 phi4

* enable buffer
xenp en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenn en_b en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ring; en low presets x0 and x2 high and x1, x3, x4 low (one token, x4 charges first)
x0 vdda vssa x0 phi4 phi0 en vssa ccro_cell
x1 vdda vssa x1 phi0 phi1 vdda en_b ccro_cell
x2 vdda vssa x2 phi1 phi2 en vssa ccro_cell
x3 vdda vssa x3 phi2 phi3 vdda en_b ccro_cell
x4 vdda vssa x4 phi3 phi4 vdda en_b ccro_cell

.ends ccro
