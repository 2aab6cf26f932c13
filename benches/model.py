"""Real-number model against the whole transistor channel at five input currents, one code."""

from concurrent.futures import ThreadPoolExecutor

from blocks import model_parameters
from channel_sim import HIGH, LOW, T_EN, corner, level_transient, ring_rate, run_bench
from gorcdc.model import count, write_params

# near the code that the production trim finds at tt; the model runs the same code
CODE = 15
CURRENTS_NA = (0, 50, 100, 150, 200)
CLOCKS = 2000


def channel_frequency(current_na):
    """Timed ring frequency of the whole channel at a constant input current.

    The trim's windows serve: the low one, which waits longer for the ring to start,
    below 100 nA, and the high one from there on.
    """
    window = LOW if current_na < 100 else HIGH
    wave = level_transient(f"model_{current_na}n", CODE, current_na * 1e-9, T_EN, window[1])
    frequency, _ = ring_rate(wave, *window)
    return frequency


def main():
    c = corner()
    with ThreadPoolExecutor(3) as pool:
        blocks = pool.submit(model_parameters)
        channel = list(pool.map(channel_frequency, CURRENTS_NA))
        parameters, ring, law = blocks.result()
    params = c["dir"] / "model.params"
    write_params(params, parameters)

    errors = []
    for current_na, f_channel in zip(CURRENTS_NA, channel):
        _, f_model = count(params, CODE, current_na * 1e-9, CLOCKS, folder=c["dir"])
        errors.append(abs(f_model / f_channel - 1))
        print(f"f_channel_{current_na}n_khz = {f_channel / 1e3:.4f}")
        print(f"f_model_{current_na}n_khz = {f_model / 1e3:.4f}")
        print(f"error_{current_na}n_pct = {100 * (f_model / f_channel - 1):.4f}")
    print(f"freq_error_pct = {100 * max(errors):.4f}")

    # the model's law beside the ring bench's cells, whose worst t_d the model does not use
    print(f"model_dead_time_ns = {law.dead_time * 1e9:.4f}")
    print(f"model_q_fc = {parameters['charge'] * 1e15:.3f}")
    print(f"law_q_fc = {law.charge * 1e15:.3f}")
    print(f"drain_charge_ratio = {ring['drain_charge_ratio']:.4f}")
    print(f"drain_charge_ratio_spread = {ring['drain_charge_ratio_spread']:.5f}")
    print(f"law_residual_ppm = {law.residual * 1e6:.2f}")
    print(f"law_residual_pct = {law.residual * 100:.5f}")
    print(f"dead_time_ns = {ring['dead_time_ns']:.4f}")
    print(f"law_ratio = {ring['law_ratio']:.4f}")
    print(f"conveyor_gain = {parameters['conveyor_gain']:.6f}")
    print(f"conveyor_offset_na = {parameters['conveyor_offset'] * 1e9:.3f}")
    print(f"mirror_slope_per_ua = {parameters['mirror_slope'] * 1e-6:.6f}")
    print(f"alpha_code{CODE} = {parameters['alpha'][CODE]:.6f}")


if __name__ == "__main__":
    run_bench("model", main)
