"""Analog power at full-scale input, at the code that the production trim finds."""

import numpy as np

from channel_sim import (FULL_SCALE, BenchError, corner, level_transient, production_trim,
                         ring_rate, run_bench)
from gorcdc.waveform import window_edges

T_EN = 0.5e-6
WINDOW = (10.5e-6, 20.5e-6)


def main():
    c = corner()
    code = production_trim()["chosen"]["code"]
    print(f"code = {code}")

    wave = level_transient("power", code, FULL_SCALE, T_EN, WINDOW[1], saves="i(vdd)")
    ring_rate(wave, *WINDOW)

    # whole ring periods, between the first and last rise of phi0
    t = wave["time"]
    rises = window_edges(t, wave["v(xchan.phi0)"], c["vdd"], *WINDOW)
    keep = (t >= rises[0]) & (t <= rises[-1])
    if np.count_nonzero(keep) < 2:
        raise BenchError("no supply samples between the first and last phi0 rise")
    supply = -np.trapezoid(wave["i(vdd)"][keep], t[keep]) / (t[keep][-1] - t[keep][0])
    print(f"supply_ua = {supply * 1e6:.4f}")
    print(f"analog_uw = {supply * c['vdd'] * 1e6:.4f}")


if __name__ == "__main__":
    run_bench("power", main)
