gorcdc start-up after enable at 0 nA, and a cold start

.include spice/conveyor.spice
.include spice/trim_mirror.spice
.include spice/ccro.spice
.include spice/sampler.spice
.include spice/gorcdc.spice

.param csensor=1p
vdd vdda 0 {vdd}

* sensor at 0 nA
isensor iin 0 0
csens iin 0 {csensor}
rsensor iin 0 10G

* reference on from the start; the cold start run turns it on with en
iref vdda iref pwl(0 200n 1u 200n)
vclk clk_src 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_src en 1k

* mid code
vtrim trim_src 0 {vdd}
rt0 trim0 0 10k
rt1 trim1 0 10k
rt2 trim2 0 10k
rt3 trim3 0 10k
rt4 trim_src trim4 10k

xchan vdda 0 iin iref en trim0 trim1 trim2 trim3 trim4 clk ph0 ph1 ph2 ph3 ph4 gorcdc

.save v(xchan.phi0) v(xchan.phi1) v(xchan.phi2) v(xchan.phi3) v(xchan.phi4)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 2n 20u 0 5n
wrdata startup_warm v(xchan.phi0) v(xchan.phi1) v(xchan.phi2) v(xchan.phi3) v(xchan.phi4)

* cold start with the 20 pF sensor only, the slower one, since it gates nothing
let sensor = @csens[capacitance]
if sensor > 10p
  alter @iref[pwl] = [ 0 0 1u 0 1.002u 200n ]
  tran 2n 100u 0 5n
  wrdata startup_cold v(xchan.phi0) v(xchan.phi1) v(xchan.phi2) v(xchan.phi3) v(xchan.phi4)
end
.endc
.end
