"""Front-end current noise and ring-cell jitter for the channel model, from ngspice .noise."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from channel_sim import (BenchError, common, corner, extracted_ring, pins, run_bench,  # noqa: E402
                         run_deck)
from gorcdc.noise import (BAND, reset_noise, step_jitter, thermal_current,  # noqa: E402
                          white_density)
from gorcdc.waveform import echoed  # noqa: E402

# front end as benches/frontend.sp wires it
SENSOR_CURRENTS = (0, 100, 200)
SPOT_FREQUENCIES = (10, 100, 1000)
SENSOR_RESISTANCE = 10e9
FRONT_CODE = 16
OUTPUT_LEVEL = 0.4

# parts of the front end whose share of one output's noise is printed
BIAS_PAIR = ("xconveyor.xref_diode.", "xconveyor.xbias_sink.")
OWN_OUTPUT = "xmirror.xout0."

# ring cell
CELL_CURRENT = 300e-9
# Threshold noise from 1 MHz up, about half the phase step rate, varies from step to
# step and folds into the band as jitter; slower noise acts as a threshold drift and
# is given as an in-band density instead.
JITTER_BAND = (1e6, 10e9)
CAPACITANCE_FRACTIONS = (0.05, 0.15, 0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85)

# The configurations select KLU, which gives wrong .noise results.
SPARSE = ".options sparse\n"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except KeyError:
        raise BenchError("signoff did not set SIGNOFF_TEMP") from None


def _check_solver(log, name):
    # KLU gives wrong .noise results, so the run must show the sparse solver
    if "KLU" in log or "Using SPARSE" not in log:
        raise BenchError(f"{name}: .noise must run on the sparse solver, not KLU")


def _totals(log, marker):
    """Integrated noise of one .noise run with a summary, by device, from its 'print all'."""
    start = log.index(f"begin {marker}")
    stop = log.index(f"end {marker}")
    totals = {}
    for name, value in re.findall(rf"^(onoise_total\S*) = ({NUMBER})\s*$", log[start:stop], re.M):
        totals[name] = float(value)
    if "onoise_total" not in totals:
        raise BenchError(f"{marker}: no integrated noise printed")
    return totals


def _device_share(totals, prefixes):
    """Share of the output noise power from the devices under the instance prefixes."""
    power = sum(value ** 2 for name, value in totals.items()
                if any(name.startswith(f"onoise_total.m.{prefix}") for prefix in prefixes)
                and name.endswith(("nfet_01v8", "pfet_01v8")))
    return power / totals["onoise_total"] ** 2


# front end

def _front_end_deck():
    c = corner()
    text = common("gorcdc front-end noise: conveyor into the trim mirror, one output") + SPARSE + f"""
* reference, and the sensor as the input of .noise
iref vdda iref dc 200n
isensor iin 0 dc 0 ac 1
csensor iin 0 10p
rsensor iin 0 {SENSOR_RESISTANCE:g}

* trim code and enable, as from a register
{pins(FRONT_CODE, c['vdd'])}
ven en_src 0 {c['vdd']}
ren en_src en 1k

xconveyor vdda 0 iin iref sense conveyor
vsense mirror_in sense dc 0
xmirror vdda 0 mirror_in en trim0 trim1 trim2 trim3 trim4 cell0 ring ring ring ring trim_mirror

* outputs held at the ring's mid-ramp level
vcell0 cell0 0 dc {OUTPUT_LEVEL}
vring ring 0 dc {OUTPUT_LEVEL}

* One output's current as a voltage through a 1 Ohm CCVS, which makes no noise, so
* onoise reads in A/sqrt(Hz).
hcell cell_sense 0 vcell0 1

* wire loads
cwire_iin iin 0 5f
cwire_out mirror_in 0 5f

.control
set num_threads=1
"""
    for index, nano in enumerate(SENSOR_CURRENTS):
        spectra = f"noise{4 * index + 1}"
        text += f"""
* sensor at {nano} nA
alter isensor dc = {nano * 1e-9:g}
op
let cell = 1e9 * i(vcell0)
echo "cell_{nano}n_na = $&cell"
noise v(cell_sense) isensor dec 1 {SPOT_FREQUENCIES[0]:g} {SPOT_FREQUENCIES[-1]:g}
"""
        for point, frequency in enumerate(SPOT_FREQUENCIES):
            text += f"""let spot = {spectra}.onoise_spectrum[{point}]
let frequency = {spectra}.frequency[{point}]
echo "spot_{nano}n_{point} = $&spot"
echo "spot_{nano}n_{point}_hz = $&frequency"
"""
        text += f"""noise v(cell_sense) isensor dec 20 {BAND[0]:g} {BAND[1]:g} 1
echo "input_{nano}n = $&inoise_total"
echo "sensor_{nano}n = $&inoise_total_rsensor"
echo "output_sensor_{nano}n = $&onoise_total_rsensor"
echo "begin totals_{nano}"
print all
echo "end totals_{nano}"
"""
    return text + ".endc\n.end\n"


def front_end_noise():
    """Noise of one trim-mirror output (one cell's input current) at each sensor current.

    Keys: per sensor current N in nA, cell_Nn_na (DC output current), spot_Nn (density at
    10 Hz, 100 Hz and 1 kHz), output_Nn and input_Nn (in-band equivalent white density at
    the output and referred to the sensor), sensor_Nn_share, bias_Nn_share and own_Nn_share
    (shares of the output noise power from the 10 GOhm sensor resistor, the 16/16 NMOS
    bias pair and the output's own devices); current_noise (largest output_Nn), split into
    common_noise, alike in all five outputs, and own_noise, independent in each;
    input_noise (largest input_Nn) and input_noise_averaged (the same with the own part
    divided by five in power, as the ring averages its five cells); and
    sensor_resistor_ratio (the sensor resistor's noise over 4kT/R). Currents in A, densities
    in A/sqrt(Hz).
    """
    log = run_deck("noise_front_end", _front_end_deck())
    _check_solver(log, "noise_front_end")
    low, high = BAND
    expected = thermal_current(SENSOR_RESISTANCE, _temperature()) * math.sqrt(high - low)
    result = {}
    ratios = []
    for nano in SENSOR_CURRENTS:
        key = f"{nano}n"
        for point, frequency in enumerate(SPOT_FREQUENCIES):
            read = echoed(log, f"spot_{key}_{point}_hz")
            if abs(read / frequency - 1) > 1e-6:
                raise BenchError(f"spot {point} at {read} Hz, not {frequency} Hz")
        totals = _totals(log, f"totals_{nano}")
        sensor = echoed(log, f"sensor_{key}")
        if not sensor > 0:
            raise BenchError(f"the sensor resistor makes no noise at {nano} nA")
        ratios.append(sensor / expected)
        result[f"cell_{key}_na"] = echoed(log, f"cell_{key}_na")
        result[f"spot_{key}"] = {frequency: echoed(log, f"spot_{key}_{point}")
                                 for point, frequency in enumerate(SPOT_FREQUENCIES)}
        result[f"output_{key}"] = white_density(totals["onoise_total"], low, high)
        result[f"input_{key}"] = white_density(echoed(log, f"input_{key}"), low, high)
        result[f"sensor_{key}_share"] = (echoed(log, f"output_sensor_{key}")
                                         / totals["onoise_total"]) ** 2
        result[f"bias_{key}_share"] = _device_share(totals, BIAS_PAIR)
        result[f"own_{key}_share"] = _device_share(totals, (OWN_OUTPUT,))
    worst = max(SENSOR_CURRENTS, key=lambda nano: result[f"output_{nano}n"])
    result["current_noise"] = result[f"output_{worst}n"]
    # The conveyor and the mirror diode move all five outputs alike, while each output's
    # own devices do not.
    own = result[f"own_{worst}n_share"]
    result["own_noise"] = result["current_noise"] * math.sqrt(own)
    result["common_noise"] = result["current_noise"] * math.sqrt(1 - own)
    # referred to the sensor, as one source ahead of the mirror; the own part of the five
    # outputs averages in the ring
    result["input_noise"] = max(result[f"input_{nano}n"] for nano in SENSOR_CURRENTS)
    result["input_noise_averaged"] = max(
        result[f"input_{nano}n"] * math.sqrt(1 - 0.8 * result[f"own_{nano}n_share"])
        for nano in SENSOR_CURRENTS)
    result["sensor_resistor_ratio"] = min(ratios)
    return result


# ring cell

def _ring_nodes(netlist):
    """Cell 0's threshold output y and feedback gate b, in the schematic or the extracted ring."""
    if not extracted_ring(netlist):
        return {name: f"xring.x0.{name}" for name in "yb"}, "schematic"
    if not re.search(r"\bx0_b\b", Path(netlist).read_text()):
        raise BenchError("ccro netlist names neither ccro_cell nor x0_b")
    return {name: f"xring.x0_{name}" for name in "yb"}, "extracted"


def _ring_deck(level_v):
    c = corner()
    vdd = c["vdd"]
    nodes, _ = _ring_nodes(c["netlist"])
    y, b = f"v({nodes['y']})", f"v({nodes['b']})"
    text = common("gorcdc ring cell threshold noise, cell 0 of the ring with every x forced") + SPARSE + f"""
* en high and code {FRONT_CODE}, as from a register
ven en_src 0 {vdd}
ren en_src en 1k
{pins(FRONT_CODE, vdd)}

* The mirror loads x with its output drains; its current goes into the x sources.
imir mirror_in 0 dc 200n
cmir mirror_in 0 100f
xtrim vdda 0 mirror_in en trim0 trim1 trim2 trim3 trim4 x0 x1 x2 x3 x4 trim_mirror

* Cell 0's load node is the input of .noise. The other nodes are held empty, so phi4
* stays low and cell 0's discharge switch is off, as on the ramp.
vx0 x0 0 dc 0 ac 1
vx1 x1 0 dc 0
vx2 x2 0 dc 0
vx3 x3 0 dc 0
vx4 x4 0 dc 0
xring vdda 0 en x0 x1 x2 x3 x4 phi0 phi1 phi2 phi3 phi4 ccro

.control
set num_threads=1
"""
    if level_v is None:
        text += f"""
* switching level: x at which b falls through vdd/2, coarse then fine
dc vx0 0 {vdd} 5m
meas dc coarse find v(x0) when {b}={vdd / 2} fall=1
let low = coarse - 10m
let high = coarse + 10m
dc vx0 $&low $&high 20u
meas dc level find v(x0) when {b}={vdd / 2} fall=1
set level = "$&level"
"""
    else:
        text += f'set level = "{level_v:.6g}"\n'
    text += f"""echo "level_v = $level"

* small-signal gain from x to y at the level
alter vx0 dc = $level
ac lin 1 1 1
let gain = mag({y})
echo "gain_y = $&gain"

* capacitance on x along the ramp, below the level
"""
    for index, fraction in enumerate(CAPACITANCE_FRACTIONS):
        text += f"""let bias = $level * {fraction}
alter vx0 dc = $&bias
ac lin 1 1meg 1meg
let cx = -imag(i(vx0)) / (2 * pi * 1meg)
echo "cx_{index} = $&cx"
"""
    text += f"""
* threshold noise at y, per step and in band
alter vx0 dc = $level
noise {y} vx0 dec 20 {JITTER_BAND[0]:g} {JITTER_BAND[1]:g}
echo "step_rms = $&onoise_total"
noise {y} vx0 dec 20 {BAND[0]:g} {BAND[1]:g}
echo "inband_rms = $&inoise_total"
.endc
.end
"""
    return text


def ring_jitter(level_v=None, cell_current=CELL_CURRENT, capacitance=None):
    """Threshold noise of one ring cell and the jitter of its phase step, from .noise.

    level_v None finds the switching level with a DC sweep; capacitance None takes C_x as
    the mean small-signal capacitance on x below the level.

    Keys (SI units): level_v, gain_y, capacitance_measured, capacitance, threshold_noise
    (rms at y from 1 MHz up, over the gain at DC), reset_noise (sqrt(kT/C_x)), step_noise
    (both in quadrature), inband_density (input-referred threshold noise, equivalent white
    density over the band), cell_current, slope (I_cell / C_x), jitter (step_noise / slope),
    netlist ("schematic" or "extracted").
    """
    c = corner()
    _, kind = _ring_nodes(c["netlist"])
    log = run_deck("noise_ring", _ring_deck(level_v))
    _check_solver(log, "noise_ring")
    level = echoed(log, "level_v")
    gain = echoed(log, "gain_y")
    if not 0 < level < c["vdd"]:
        raise BenchError(f"switching level {level} V outside the supply")
    if not gain > 1:
        raise BenchError(f"gain to y is {gain} at the level")
    measured = sum(echoed(log, f"cx_{index}") for index in range(len(CAPACITANCE_FRACTIONS)))
    measured /= len(CAPACITANCE_FRACTIONS)
    used = measured if capacitance is None else capacitance
    threshold = echoed(log, "step_rms") / gain
    reset = reset_noise(used, _temperature())
    step = math.hypot(threshold, reset)
    jitter = step_jitter(step, cell_current, used)
    return {
        "level_v": level,
        "gain_y": gain,
        "capacitance_measured": measured,
        "capacitance": used,
        "threshold_noise": threshold,
        "reset_noise": reset,
        "step_noise": step,
        "inband_density": white_density(echoed(log, "inband_rms"), *BAND),
        "cell_current": cell_current,
        "slope": cell_current / used,
        "jitter": jitter,
        "netlist": kind,
    }


def main():
    front = front_end_noise()
    for nano in SENSOR_CURRENTS:
        key = f"{nano}n"
        print(f"cell_{key}_na = {front[f'cell_{key}_na']:.3f}")
        for frequency, density in front[f"spot_{key}"].items():
            label = f"{frequency // 1000}khz" if frequency >= 1000 else f"{frequency}hz"
            print(f"front_noise_{key}_{label}_pa = {density * 1e12:.4f}")
        print(f"front_noise_{key}_pa = {front[f'output_{key}'] * 1e12:.4f}")
        print(f"front_input_noise_{key}_pa = {front[f'input_{key}'] * 1e12:.4f}")
        print(f"front_bias_pair_{key}_pct = {100 * front[f'bias_{key}_share']:.2f}")
        print(f"front_own_output_{key}_pct = {100 * front[f'own_{key}_share']:.2f}")
        print(f"front_sensor_resistor_{key}_ppm = {1e6 * front[f'sensor_{key}_share']:.4f}")
    print(f"sensor_resistor_over_4kt_r = {front['sensor_resistor_ratio']:.4f}")
    print(f"current_noise_pa = {front['current_noise'] * 1e12:.4f}")
    print(f"current_noise_common_pa = {front['common_noise'] * 1e12:.4f}")
    print(f"current_noise_own_pa = {front['own_noise'] * 1e12:.4f}")
    print(f"input_noise_pa = {front['input_noise'] * 1e12:.4f}")
    print(f"input_noise_averaged_pa = {front['input_noise_averaged'] * 1e12:.4f}")

    ring = ring_jitter()
    print(f"switching_level_v = {ring['level_v']:.4f}")
    print(f"threshold_gain_y = {ring['gain_y']:.2f}")
    print(f"cx_ff = {ring['capacitance'] * 1e15:.2f}")
    print(f"threshold_noise_uv = {ring['threshold_noise'] * 1e6:.1f}")
    print(f"reset_noise_uv = {ring['reset_noise'] * 1e6:.1f}")
    print(f"step_noise_uv = {ring['step_noise'] * 1e6:.1f}")
    print(f"threshold_inband_nv = {ring['inband_density'] * 1e9:.1f}")
    print(f"cell_current_na = {ring['cell_current'] * 1e9:.1f}")
    print(f"slope_mv_per_ns = {ring['slope'] * 1e-6:.4f}")
    print(f"jitter_ps = {ring['jitter'] * 1e12:.2f}")


if __name__ == "__main__":
    run_bench("noise", main)
