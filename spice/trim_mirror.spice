* gorcdc 5-bit trim current mirror, diode at in and one output per ring cell

* Static logic for the trim decode, minimum size (it only ever switches gates)
.subckt trim_inv vdda vssa a y
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends trim_inv

.subckt trim_nor2 vdda vssa a b y
xpa m a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y b m vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends trim_nor2

.subckt trim_nor3 vdda vssa a b c y
xpa m1 a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb m2 b m1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpc y c m2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc y c vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends trim_nor3

* Gate selector: line follows the mirror gate g while on is high, else sits at vdda.
* Only gate charge flows through it. A transmission gate, because g sits near
* 0.9 V at ss and 85 C, where an NMOS pass alone is nearly off from body effect.
* Pull-up and pass devices are long: at ff and 85 C short ones leak nanoamps into the gate
* line, which the mirror then subtracts from its input.
.subckt trim_select vdda vssa g on line
xinv on_b on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn on_b on vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpassn line on g vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpassp line on_b g vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff line on vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends trim_select

* Output gate selector. While en is low the line is parked at park, about 0.3 V above
* the mirror gate, and not at vdda. When en rises the line then moves only that far, so
* the mirror gate and the conveyor's output take little charge. At 0 nA the ring period
* is then within 0.1% of its final value 8 us after en, where it crept for 25 us before.
* With en high, a line that the code leaves off is pulled to vdda through the series
* pair, which keeps the trim law as it was. The pull-ups are long for the same leakage
* reason as in trim_select.
.subckt trim_select_parked vdda vssa g on en en_b line park
xinv on_b on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn on_b on vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpassn line on g vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpassp line on_b g vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff line on mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffen mid en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpark line en park vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends trim_select_parked

* One output: a fixed part and three segments added by the MSB decode.
* The segments add 0.161, 0.186 and 0.216 of the fixed part's current, so each
* MSB step continues the LSB steps. Every device is 7 um wide or more, because
* in weak inversion a narrow PMOS carries up to 8 times its share per um.
* The segments are drawn 8 to 17% narrower than their share for the same reason.
* All four widths follow C_L (three MIM units and the drawn x wiring): 0.92 of 61.2, 8.2,
* 10.3 and 12.2 um, which keeps the law and centres the codes of the four corners.
.subckt trim_output vdda out line0 line1 line2 line3
xo0 out line0 vdda vdda sky130_fd_pr__pfet_01v8 w=56.3 l=1 ad=16.327 as=16.327 pd=113.18 ps=113.18
xo1 out line1 vdda vdda sky130_fd_pr__pfet_01v8 w=7.54 l=1 ad=2.187 as=2.187 pd=15.66 ps=15.66
xo2 out line2 vdda vdda sky130_fd_pr__pfet_01v8 w=9.48 l=1 ad=2.749 as=2.749 pd=19.54 ps=19.54
xo3 out line3 vdda vdda sky130_fd_pr__pfet_01v8 w=11.22 l=1 ad=3.254 as=3.254 pd=23.02 ps=23.02
.ends trim_output

.subckt trim_mirror vdda vssa in en trim0 trim1 trim2 trim3 trim4 out0 out1 out2 out3 out4

* diode, fixed part and three LSB units that each bit turns off
* 48/1: weak inversion at 400 nA, so V_SG stays under 1.05 V at ss_cold
* LSB units are 8 um wide and lengthened to 0.0171, 0.0347 and 0.0697 of the
* diode's current; their lengths include the lower current per W/L of a long channel
xd0 in in vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xd1 in dline0 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=5.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd2 in dline1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=3.0 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd3 in dline2 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1.7 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LSB decode: a set bit takes its unit out of the diode
xi0 vdda vssa trim0 on_d0 trim_inv
xi1 vdda vssa trim1 on_d1 trim_inv
xi2 vdda vssa trim2 on_d2 trim_inv
xs0 vdda vssa in on_d0 dline0 trim_select
xs1 vdda vssa in on_d1 dline1 trim_select
xs2 vdda vssa in on_d2 dline2 trim_select

* MSB decode to a thermometer, all gated by en
xien vdda vssa en en_b trim_inv
xi3 vdda vssa trim3 trim3_b trim_inv
xi4 vdda vssa trim4 trim4_b trim_inv
xon0 vdda vssa en_b on_o0 trim_inv
xnone vdda vssa trim3 trim4 msb_none trim_nor2
xon1 vdda vssa en_b msb_none on_o1 trim_nor2
xon2 vdda vssa en_b trim4_b on_o2 trim_nor2
xon3 vdda vssa en_b trim3_b trim4_b on_o3 trim_nor3
xs3 vdda vssa in on_o0 on_o0 en_b oline0 park trim_select_parked
xs4 vdda vssa in on_o1 on_o0 en_b oline1 park trim_select_parked
xs5 vdda vssa in on_o2 on_o0 en_b oline2 park trim_select_parked
xs6 vdda vssa in on_o3 on_o0 en_b oline3 park trim_select_parked

* parking level of the output gate lines
* The 1/16 tap copies about 1/300 of the input current, the NMOS pair divides that by 16,
* and the 24/1 diode then sits 0.28 to 0.33 V closer to vdda than in. While en is low the
* five outputs carry about 1/2000 of their full-code current. The tap and diode add about
* 1 nA of supply current.
xpark_tap ptap in vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_nd ptap ptap vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpark_ns park ptap vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_d park park vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* outputs, one per ring cell
xout0 vdda out0 oline0 oline1 oline2 oline3 trim_output
xout1 vdda out1 oline0 oline1 oline2 oline3 trim_output
xout2 vdda out2 oline0 oline1 oline2 oline3 trim_output
xout3 vdda out3 oline0 oline1 oline2 oline3 trim_output
xout4 vdda out4 oline0 oline1 oline2 oline3 trim_output

* wire load on the gate lines, which run past all five outputs
cwo0 oline0 vssa 10f
cwo1 oline1 vssa 10f
cwo2 oline2 vssa 10f
cwo3 oline3 vssa 10f
.ends trim_mirror
