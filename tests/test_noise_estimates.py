import math

import pytest

from gorcdc.noise import (BAND, NoiseError, jitter_current_density, reset_noise, step_jitter,
                          thermal_current, threshold_current_density, white_density)


def test_white_density_spreads_power_over_the_band():
    low, high = BAND
    density = 1e-12
    rms = density * math.sqrt(high - low)
    assert white_density(rms) == pytest.approx(density)
    assert white_density(0.0) == 0


def test_sensor_resistor_and_reset_noise():
    # 10 GOhm at 27 C: 1.29 fA/sqrt(Hz); 110 fF at 27 C: 194 uV
    assert thermal_current(10e9, 27) == pytest.approx(1.287e-15, rel=1e-3)
    assert reset_noise(110e-15, 27) == pytest.approx(194e-6, rel=2e-3)
    assert reset_noise(110e-15, -40) < reset_noise(110e-15, 85)


def test_step_jitter_is_voltage_over_slope():
    # 0.4 mV on a 300 nA ramp into 150 fF, 2 mV/ns
    assert step_jitter(0.4e-3, 300e-9, 150e-15) == pytest.approx(200e-12)


def test_conversions_follow_the_ring_law_without_dead_time():
    # F = I / (C V) for one step, so dF/dI = F / I at the cell
    capacitance, level, current, cells = 150e-15, 0.83, 300e-9, 5
    step_rate = current / (capacitance * level)
    rate_per_amp = step_rate / current
    v_density = 2e-6
    assert threshold_current_density(v_density, capacitance, current, step_rate, rate_per_amp,
                                     cells) == pytest.approx(current * v_density
                                                             / (level * math.sqrt(cells)))
    sigma_t = 200e-12
    assert jitter_current_density(sigma_t, step_rate, rate_per_amp) == pytest.approx(
        current * math.sqrt(2 * step_rate) * sigma_t)


def test_jitter_density_matches_a_counted_rate():
    # count noise of independent steps over a window T, against the density over 1/(2T)
    step_rate, sigma_t, window = 2.4e6, 200e-12, 1e-3
    steps = step_rate * window
    rate_rms = math.sqrt(steps) * sigma_t * step_rate / window
    density = jitter_current_density(sigma_t, step_rate, 1.0)
    assert density * math.sqrt(1 / (2 * window)) == pytest.approx(rate_rms)


@pytest.mark.parametrize("call", [
    lambda: white_density(1e-12, 2e3, 2),
    lambda: white_density(-1e-12),
    lambda: thermal_current(0, 27),
    lambda: reset_noise(110e-15, -300),
    lambda: step_jitter(1e-3, 0, 150e-15),
    lambda: jitter_current_density(1e-12, float("nan"), 1e13),
    lambda: threshold_current_density(1e-6, 150e-15, 300e-9, 2.4e6, 1e13, cells=True),
])
def test_bad_inputs_are_refused(call):
    with pytest.raises(NoiseError):
        call()
