gorcdc front end: conveyor and trim mirror transfer, 0 to 200 nA

.include spice/conveyor.spice
.include spice/trim_mirror.spice

* supplies and reference
* The conveyor has a supply of its own, so its current is read apart from the mirror's.
vsupply vdda 0 {vdd}
vconveyor vdda_conveyor 0 {vdd}
iref vdda iref dc 200n

* sensor, swept by the DC analysis
isensor iin 0 dc 0
csensor iin 0 10p
rsensor iin 0 10g

* conveyor straight into the mirror diode, through an ammeter
xconveyor vdda_conveyor 0 iin iref sense conveyor
vsense mirror_in sense dc 0

* trim mirror at code 16, enabled, outputs held at the ring's mid-ramp level
xmirror vdda 0 mirror_in enable code0 code1 code2 code3 code4 cell0 ring ring ring ring trim_mirror
renable enable vdda 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k
rcode4 code4 vdda 1k
vcell0 cell0 0 dc 0.4
vring ring 0 dc 0.4

* wire loads
cwire_iin iin 0 5f
cwire_out mirror_in 0 5f

.control
set num_threads=1
save v(iin) i(vsense) i(vcell0) i(vconveyor)
dc isensor 0 200n 5n

* sweep position, 0 to 1
let last = length(v(iin)) - 1
let x = vector(last + 1) / last
let input = 200n * x

* conveyor: output current against I_IN + I_B(0)
let conveyor = i(vsense)
let bias = conveyor[0]
let gain = (conveyor[last] - bias) / 200n
let gain_error = 100 * (gain - 1)
let conveyor_line = bias + (conveyor[last] - bias) * x
let conveyor_nonlinearity = 100 * vecmax(abs(conveyor - conveyor_line)) / (conveyor[last] - bias)
let vin = 1000 * mean(v(iin))
let vin_0 = 1000 * v(iin)[0]
let vin_shift = 1e6 * (v(iin)[0] - v(iin)[last])
let own = -1e9 * i(vconveyor)[last]

* mirror: one cell's current, straight line through the sweep's ends
let cell = i(vcell0)
let cell_line = cell[0] + (cell[last] - cell[0]) * x
let mirror_nonlinearity = 100 * vecmax(abs(cell - cell_line)) / (cell[last] - cell[0])
let mirror_ratio = cell[last] / cell[0]
let mirror_compression = 100 * (1 - mirror_ratio * bias / conveyor[last])
let mirror_gain = cell[0] / bias
let cell_0 = 1e9 * cell[0]
let cell_200 = 1e9 * cell[last]

let ib = 1e9 * bias
echo "ib_na = $&ib"
echo "gain_error_pct = $&gain_error"
echo "conveyor_nonlinearity_pct = $&conveyor_nonlinearity"
echo "vin_mv = $&vin"
echo "vin_0_mv = $&vin_0"
echo "vin_shift_uv = $&vin_shift"
echo "own_current_na = $&own"
echo "cell_0_na = $&cell_0"
echo "cell_200_na = $&cell_200"
echo "mirror_gain = $&mirror_gain"
echo "mirror_nonlinearity_pct = $&mirror_nonlinearity"
echo "mirror_ratio_400_200 = $&mirror_ratio"
echo "mirror_compression_pct = $&mirror_compression"
.endc
.end
