gorcdc ring supply current by part, tt, full scale (schematic, make ring-parts)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/trim_mirror.spice
.include ../../spice/ccro.spice
.include ../../spice/sampler.spice
.option reltol=1e-4 method=gear trtol=3
.temp 27

vdd vdda 0 1.8
ven en_src 0 pwl(0 0 200n 0 202n 1.8)
ren en_src en 1k

* code 15 through 10 kOhm
rt0 trim0 vdda 10k
rt1 trim1 vdda 10k
rt2 trim2 vdda 10k
rt3 trim3 vdda 10k
rt4 trim4 0 10k
vclk clk_src 0 pulse(0 1.8 500n 2n 2n 498n 1u)
rclk clk_src clk 50

* full scale: 200 nA of input and 200 nA of bias
imir mirror_in 0 dc 400n
cmir mirror_in 0 100f

xtrim vdda 0 mirror_in en trim0 trim1 trim2 trim3 trim4 mx0 mx1 mx2 mx3 mx4 trim_mirror
xring vdda 0 en x0 x1 x2 x3 x4 phi0 phi1 phi2 phi3 phi4 ccro
xsamp vdda 0 clk phi0 phi1 phi2 phi3 phi4 ph0 ph1 ph2 ph3 ph4 sampler
vp0 mx0 x0 0
vp1 mx1 x1 0
vp2 mx2 x2 0
vp3 mx3 x3 0
vp4 mx4 x4 0

.control
set num_threads=1
save i(vp0) i(vp1) i(vp2) i(vp3) i(vp4)
save @m.xring.x0.xtp.msky130_fd_pr__pfet_01v8[id] @m.xring.x0.xfb.msky130_fd_pr__pfet_01v8[id] @m.xring.x0.xap.msky130_fd_pr__pfet_01v8[id] @m.xring.x0.xbp.msky130_fd_pr__pfet_01v8[id] @m.xring.x0.xcp.msky130_fd_pr__pfet_01v8[id]
save @m.xring.x1.xtp.msky130_fd_pr__pfet_01v8[id] @m.xring.x1.xfb.msky130_fd_pr__pfet_01v8[id] @m.xring.x1.xap.msky130_fd_pr__pfet_01v8[id] @m.xring.x1.xbp.msky130_fd_pr__pfet_01v8[id] @m.xring.x1.xcp.msky130_fd_pr__pfet_01v8[id]
save @m.xring.x2.xtp.msky130_fd_pr__pfet_01v8[id] @m.xring.x2.xfb.msky130_fd_pr__pfet_01v8[id] @m.xring.x2.xap.msky130_fd_pr__pfet_01v8[id] @m.xring.x2.xbp.msky130_fd_pr__pfet_01v8[id] @m.xring.x2.xcp.msky130_fd_pr__pfet_01v8[id]
save @m.xring.x3.xtp.msky130_fd_pr__pfet_01v8[id] @m.xring.x3.xfb.msky130_fd_pr__pfet_01v8[id] @m.xring.x3.xap.msky130_fd_pr__pfet_01v8[id] @m.xring.x3.xbp.msky130_fd_pr__pfet_01v8[id] @m.xring.x3.xcp.msky130_fd_pr__pfet_01v8[id]
save @m.xring.x4.xtp.msky130_fd_pr__pfet_01v8[id] @m.xring.x4.xfb.msky130_fd_pr__pfet_01v8[id] @m.xring.x4.xap.msky130_fd_pr__pfet_01v8[id] @m.xring.x4.xbp.msky130_fd_pr__pfet_01v8[id] @m.xring.x4.xcp.msky130_fd_pr__pfet_01v8[id]
tran 1n 20u 0 2n

* 10 us holds about eight ring periods at full scale
meas tran out0 avg i(vp0) from=10u to=20u
meas tran th0 avg @m.xring.x0.xtp.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran fb0 avg @m.xring.x0.xfb.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran ta0 avg @m.xring.x0.xap.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran tb0 avg @m.xring.x0.xbp.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran tc0 avg @m.xring.x0.xcp.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran out1 avg i(vp1) from=10u to=20u
meas tran th1 avg @m.xring.x1.xtp.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran fb1 avg @m.xring.x1.xfb.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran ta1 avg @m.xring.x1.xap.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran tb1 avg @m.xring.x1.xbp.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran tc1 avg @m.xring.x1.xcp.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran out2 avg i(vp2) from=10u to=20u
meas tran th2 avg @m.xring.x2.xtp.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran fb2 avg @m.xring.x2.xfb.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran ta2 avg @m.xring.x2.xap.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran tb2 avg @m.xring.x2.xbp.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran tc2 avg @m.xring.x2.xcp.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran out3 avg i(vp3) from=10u to=20u
meas tran th3 avg @m.xring.x3.xtp.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran fb3 avg @m.xring.x3.xfb.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran ta3 avg @m.xring.x3.xap.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran tb3 avg @m.xring.x3.xbp.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran tc3 avg @m.xring.x3.xcp.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran out4 avg i(vp4) from=10u to=20u
meas tran th4 avg @m.xring.x4.xtp.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran fb4 avg @m.xring.x4.xfb.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran ta4 avg @m.xring.x4.xap.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran tb4 avg @m.xring.x4.xbp.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
meas tran tc4 avg @m.xring.x4.xcp.msky130_fd_pr__pfet_01v8[id] from=10u to=20u
let outputs = 1e6 * (out0 + out1 + out2 + out3 + out4)
* a PMOS drain current reads positive from source to drain here
let threshold = 1e6 * (th0 + th1 + th2 + th3 + th4)
let feedback = 1e6 * (fb0 + fb1 + fb2 + fb3 + fb4)
let taper = 1e6 * (ta0 + ta1 + ta2 + ta3 + ta4 + tb0 + tb1 + tb2 + tb3 + tb4 + tc0 + tc1 + tc2 + tc3 + tc4)
let total = outputs + threshold + feedback + taper
echo "mirror_outputs_ua = $&outputs"
echo "threshold_stage_ua = $&threshold"
echo "feedback_ua = $&feedback"
echo "taper_ua = $&taper"
echo "ring_total_ua = $&total"
.endc
.end
