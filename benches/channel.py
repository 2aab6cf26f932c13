"""Whole channel at one corner: production trim, then a 0 to 200 nA step decoded by the decimator RTL."""

import subprocess

import numpy as np

from channel_sim import (F_CLK, ROOT, SPAN_TARGET, BenchError, corner, enable, print_trim,
                         production_trim, ring_rate, run_bench, step_transient)
from gorcdc.vcd import read_vcd
from gorcdc.waveform import window_edges

WINDOW = 100
T_RESET = 0.2e-6
T_EN = 0.3e-6           # en pin; the synchroniser passes it to the ring at the edge at 1.5 us
READ_AFTER = 0.3e-6     # after the rising edge at 0.5 us + k us

# clock indices of the window starts; the low window starts 11 us after the ring is
# enabled, near the trim's 10.8 us, and the high one 35 us after the step, when the
# conveyor has recharged the sensor
LOW_START = 12
T_STEP = 113e-6
HIGH_START = 148
T_STOP = 0.5e-6 + (HIGH_START + WINDOW) / F_CLK + 1e-6

STATUS = ["ring_en", "error"] + [f"count{bit}" for bit in range(15, -1, -1)]
WORD = ["valid"] + [f"data{bit}" for bit in range(16, -1, -1)]


def build_decimator(run):
    vvp = run / "decimator_cosim.vvp"
    command = ["iverilog", "-g2012", "-s", "decimator_cosim", "-o", str(vvp),
               str(ROOT / "rtl" / "decimator_cosim.sv"), str(ROOT / "rtl" / "decimator.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return vvp


def decimator_lines(vvp, vdd):
    # The outputs stay event nodes and are dumped to a VCD, so no bridge back
    # to analog adds time points, except ring_en, which drives the trim mirror and
    # ring as a standard cell would. Both output vectors go in one port list,
    # because d_cosim reads a third list as inouts.
    outputs = " ".join(f"{name}_d" for name in STATUS + WORD)
    return f"""* decimator RTL through Icarus
vrst rst_src 0 pwl(0 0 {T_RESET:g} 0 {T_RESET + 2e-9:g} {vdd})
rrst rst_src rst_n 1k
{enable("en_pin", T_EN, vdd)}.model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1n fall_delay=1n)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.model decimator_vvp d_cosim simulation="ivlng" sim_args=["{vvp}"]
aadc [clk rst_n en_pin ph4 ph3 ph2 ph1 ph0] [clk_d rst_n_d en_d ph4_d ph3_d ph2_d ph1_d ph0_d] to_digital
adec [clk_d rst_n_d en_d ph4_d ph3_d ph2_d ph1_d ph0_d] [{outputs}] decimator_vvp
adac [ring_en_d] [ring_en_drive] to_analog
rring ring_en_drive en 1k
"""


def level(changes, name, t):
    found = "x"
    for time, value in changes[f"{name}_d"]:
        if time > t:
            break
        found = value
    return found


def word_at(changes, names, t):
    bits = "".join(level(changes, name, t) for name in names)
    if set(bits) - {"0", "1"}:
        raise BenchError(f"{names[0]} to {names[-1]} read {bits} at {t:g} s")
    return int(bits, 2)


def count_at(changes, clock):
    return word_at(changes, STATUS[1:], 0.5e-6 + clock / F_CLK + READ_AFTER)


def main():
    c = corner()
    trim = production_trim()
    print_trim(trim)
    code = trim["chosen"]["code"]

    vvp = build_decimator(c["dir"])
    outputs = " ".join(f"{name}_d" for name in STATUS + WORD)
    wave = step_transient("channel", code, None, T_STEP, T_STOP,
                          extra=decimator_lines(vvp, c["vdd"]), saves="i(vdd)",
                          control=f"eprvcd {outputs} > channel.vcd")
    changes = read_vcd(c["dir"] / "channel.vcd")

    # an error raised at any time voids the conversion
    raised = [time for time, value in changes["error_d"] if value != "0" and time > T_RESET]
    if raised:
        raise BenchError(f"decimator error flag is {level(changes, 'error', raised[0])} "
                         f"from {raised[0]:g} s")

    low_end, high_end = LOW_START + WINDOW, HIGH_START + WINDOW
    low = (count_at(changes, low_end) - count_at(changes, LOW_START)) % 65536
    high = (count_at(changes, high_end) - count_at(changes, HIGH_START)) % 65536
    ideal = SPAN_TARGET * 5 * WINDOW / F_CLK
    print(f"steps_low = {low}")
    print(f"steps_high = {high}")
    print(f"step_error_pct = {100 * abs((high - low) / ideal - 1):.3f}")

    for name, start, steps in (("low", LOW_START, low), ("high", HIGH_START, high)):
        begin = 0.5e-6 + start / F_CLK
        frequency, _ = ring_rate(wave, begin, begin + WINDOW / F_CLK)
        suffix = "" if name == "low" else "_high"
        print(f"count_minus_timed_steps{suffix} = {steps - 5 * frequency * WINDOW / F_CLK:.3f}")

    # analog power at full scale: whole ring periods of phi0 in the high window
    begin = 0.5e-6 + HIGH_START / F_CLK
    t = wave["time"]
    rises = window_edges(t, wave["v(xchan.phi0)"], c["vdd"], begin, begin + WINDOW / F_CLK)
    keep = (t >= rises[0]) & (t <= rises[-1])
    supply = -np.trapezoid(wave["i(vdd)"][keep], t[keep]) / (t[keep][-1] - t[keep][0])
    print(f"supply_ua = {supply * 1e6:.4f}")
    print(f"analog_uw = {supply * c['vdd'] * 1e6:.4f}")


if __name__ == "__main__":
    run_bench("channel", main)
