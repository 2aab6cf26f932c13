"""A 490 Hz tone through the real-number model and the decimator RTL, trimmed as production does."""

import math
from concurrent.futures import ThreadPoolExecutor

from blocks import model_parameters
from channel_sim import corner, run_bench
from gorcdc.model import model_in, write_params
from gorcdc.noise import threshold_current_density
from gorcdc.spectrum import sndr_sfdr
from noise import front_end_noise, ring_jitter

OFFSET = 100e-9
AMPLITUDE = 100e-9
TONE = 490.0
WORDS = 4096
# the sinc2 and the conveyor settle within a few words; the first valid word is the third
SETTLING_WORDS = 8


def cell_current(parameters, code, current):
    """Cell current of the model at an input current, as its equations give it."""
    conveyed = parameters["conveyor_gain"] * current + parameters["conveyor_offset"]
    slope = parameters["mirror_slope"] * (conveyed - parameters["mirror_center"])
    return parameters["alpha"][code] * conveyed * (1 + slope)


def law_hd2(parameters, code):
    """Second harmonic of the dead-time law at the tone, relative to the fundamental.

    f = I/(5(Q + I t_d)) expanded to second order about the mean cell current I_0
    gives HD2 = t_d i_pk / (2 (Q + I_0 t_d)), which is 5 K t_d i_pk / 2 with
    K = 1/(5 Q) while I_0 t_d is small against Q.
    """
    mean = cell_current(parameters, code, OFFSET)
    peak = (cell_current(parameters, code, OFFSET + AMPLITUDE)
            - cell_current(parameters, code, OFFSET - AMPLITUDE)) / 2
    charge, dead_time = parameters["charge"], parameters["dead_time"]
    return dead_time * peak / (2 * (charge + mean * dead_time))


def threshold_drift(parameters, code, jitter):
    """The ring's in-band threshold noise as an input current density, at the tone's mean."""
    charge, dead_time = parameters["charge"], parameters["dead_time"]
    mean = cell_current(parameters, code, OFFSET)
    step_rate = mean / (charge + mean * dead_time)
    # dF/dI of the law, referred through the mirror and the conveyor to the input
    per_cell = charge / (charge + mean * dead_time) ** 2
    per_input = per_cell * parameters["alpha"][code] * parameters["conveyor_gain"]
    return threshold_current_density(jitter["inband_density"], jitter["capacitance"], mean,
                                     step_rate, per_input)


def main():
    c = corner()
    with ThreadPoolExecutor(2) as pool:
        blocks = pool.submit(model_parameters)
        front = front_end_noise()
        parameters, ring, law = blocks.result()

    # The trim counts the noiseless model over 1,000 clocks, where the noise moves a count
    # by far less than the one step of quantisation.
    model = model_in(c["dir"])
    trim = model.trim(parameters)
    code = trim.code

    # noise at the trimmed code, sized from .noise; the jitter at the lowest cell current
    jitter = ring_jitter(level_v=ring["switching_level_v"],
                         cell_current=cell_current(parameters, code, 0.0))
    drift = threshold_drift(parameters, code, jitter)
    parameters["current_noise"] = math.hypot(front["input_noise_averaged"], drift)
    parameters["jitter"] = jitter["jitter"]
    write_params(c["dir"] / "spectrum.params", parameters)

    words = model.spectrum_words(parameters, code, SETTLING_WORDS + WORDS, offset=OFFSET,
                                 amplitude=AMPLITUDE, tone_hz=TONE)
    result = sndr_sfdr(words, tone_hz=TONE, settle=SETTLING_WORDS)

    print("sndr_db and sfdr_db include the front-end and ring noise, estimates from .noise")
    print(f"code = {code}")
    print(f"model_span_khz = {trim.span_hz / 1e3:.3f}")
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"sfdr_db = {result.sfdr_db:.2f}")
    print(f"thd_db = {result.thd_db:.2f}")
    print(f"hd2_db = {result.hd2_db:.2f}")
    print(f"hd2_law_db = {20 * math.log10(law_hd2(parameters, code)):.2f}")
    print(f"spur_hz = {result.spur_hz:.1f}")
    print(f"model_dead_time_ns = {law.dead_time * 1e9:.4f}")
    print(f"dead_time_ns = {ring['dead_time_ns']:.4f}")
    print(f"model_q_fc = {parameters['charge'] * 1e15:.3f}")
    print(f"front_noise_estimate_pa = {front['input_noise_averaged'] * 1e12:.4f}")
    print(f"threshold_drift_estimate_pa = {drift * 1e12:.4f}")
    print(f"current_noise_estimate_pa = {parameters['current_noise'] * 1e12:.4f}")
    print(f"jitter_estimate_ps = {jitter['jitter'] * 1e12:.3f}")


if __name__ == "__main__":
    run_bench("spectrum", main)
