gorcdc ring: cell delays and the dead-time law at five currents

.include spice/trim_mirror.spice
.include spice/ccro.spice
.include spice/sampler.spice

* supplies; the ring has its own so that its current is read apart
vdd vdda 0 {vdd}
vring vdda_ring 0 {vdd}
ven en_src 0 pwl(0 0 200n 0 202n {vdd})
ren en_src en 1k

* code 15 (near the code the trim finds at tt) through 10 kOhm, as from a register
rt0 trim0 vdda 10k
rt1 trim1 vdda 10k
rt2 trim2 vdda 10k
rt3 trim3 vdda 10k
rt4 trim4 0 10k
vclk clk_src 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)
rclk clk_src clk 50

* mirror input, standing for the conveyor output
imir mirror_in 0 dc 200n
cmir mirror_in 0 100f

xtrim vdda 0 mirror_in en trim0 trim1 trim2 trim3 trim4 mx0 mx1 mx2 mx3 mx4 trim_mirror
xring vdda_ring 0 en x0 x1 x2 x3 x4 phi0 phi1 phi2 phi3 phi4 ccro
xsamp vdda 0 clk phi0 phi1 phi2 phi3 phi4 ph0 ph1 ph2 ph3 ph4 sampler

* 0 V ammeters, mirror output into each load node
vp0 mx0 x0 0
vp1 mx1 x1 0
vp2 mx2 x2 0
vp3 mx3 x3 0
vp4 mx4 x4 0

* wire loads of the channel top: mirror outputs to the ring, phases to the sampler
cwx0 mx0 0 3f
cwx1 mx1 0 3f
cwx2 mx2 0 3f
cwx3 mx3 0 3f
cwx4 mx4 0 3f
cwp0 phi0 0 3f
cwp1 phi1 0 3f
cwp2 phi2 0 3f
cwp3 phi3 0 3f
cwp4 phi4 0 3f

* each cell's own switching level: in a first run every x is tied through 1 mOhm to a
* ramp of 0.06 mV/ns, 25 times slower than x ramps at ss_cold, and each cell's b is read
* as it falls; the mismatch of each cell is in its own level. Ties of 1 Ohm let the
* discharge switch, turned on as the previous cell flips, pull x down by 0.2 mV, and b
* chattered over 0.8 mV at tt; 1 mOhm holds x within 0.2 uV. For the ring runs the ties
* are 1 POhm, 2 fA at most.
vlevel level 0 pwl(0 0.3 1u 0.3 21u 1.5)
rlev0 x0 level 1e15
rlev1 x1 level 1e15
rlev2 x2 level 1e15
rlev3 x3 level 1e15
rlev4 x4 level 1e15

* one MIM unit, for C_MIM at this corner
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8

.save v(x0) v(x1) v(x2) v(x3) v(x4) v(phi0) v(phi1) v(phi2) v(phi3) v(phi4)
+ i(vp0) i(vp1) i(vp2) i(vp3) i(vp4) i(vring) i(vunit) v(level)
+ v(xring.x0.b) v(xring.x1.b) v(xring.x2.b) v(xring.x3.b) v(xring.x4.b)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

ac lin 1 1meg 1meg
let unit_ff = -1e15 * imag(i(vunit)) / (2 * pi * 1meg)
echo "mim_unit_ff = $&unit_ff"

foreach k 0 1 2 3 4
  alter rlev$k = 1m
end
tran 5n 21u 0 5n
wrdata ring_levels v(level) v(xring.x0.b) v(xring.x1.b) v(xring.x2.b) v(xring.x3.b) v(xring.x4.b)
foreach k 0 1 2 3 4
  alter rlev$k = 1e15
end

foreach inano 200 250 300 350 400
  let ival = $inano * 1e-9
  alter imir dc = $&ival
  * as long as five periods at ss_hot after 5 us of settling, which ring_post.py repeats
  let stop = 5.6e-6 + 14.4e-6 * 200 / $inano
  tran 1n $&stop 0 2n
  wrdata ring_$inano v(x0) v(x1) v(x2) v(x3) v(x4) v(phi0) v(phi1) v(phi2) v(phi3) v(phi4) i(vp0) i(vp1) i(vp2) i(vp3) i(vp4) i(vring)
end
.endc
.end
