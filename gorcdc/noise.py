"""Noise figures for the channel model, from ngspice .noise totals and the ring law."""

import math

from gorcdc import MeasurementError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# signal band of the converter, Hz
BAND = (2.0, 2e3)


class NoiseError(MeasurementError):
    pass


def _positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise NoiseError(f"{name} must be positive and finite, got {value!r}")


def _kelvin(temperature_c):
    if not (isinstance(temperature_c, (int, float)) and math.isfinite(temperature_c)):
        raise NoiseError(f"temperature must be finite, got {temperature_c!r}")
    kelvin = temperature_c + KELVIN
    _positive(absolute_temperature=kelvin)
    return kelvin


def white_density(rms, low=BAND[0], high=BAND[1]):
    """Flat density with the same power over low..high as the integrated rms noise."""
    _positive(low=low, high=high)
    if not high > low:
        raise NoiseError(f"band must rise, got {low!r} to {high!r}")
    if not (isinstance(rms, (int, float)) and math.isfinite(rms) and rms >= 0):
        raise NoiseError(f"rms noise must be finite and not negative, got {rms!r}")
    return rms / math.sqrt(high - low)


def thermal_current(resistance, temperature_c):
    """Noise current density of a resistor, sqrt(4kT/R)."""
    _positive(resistance=resistance)
    return math.sqrt(4 * BOLTZMANN * _kelvin(temperature_c) / resistance)


def reset_noise(capacitance, temperature_c):
    """Noise voltage sqrt(kT/C) left on a capacitor as its switch opens."""
    _positive(capacitance=capacitance)
    return math.sqrt(BOLTZMANN * _kelvin(temperature_c) / capacitance)


def step_jitter(sigma_v, current, capacitance):
    """Spread of a ramp's threshold crossing: the voltage spread over the slope I/C."""
    _positive(current=current, capacitance=capacitance)
    if not (isinstance(sigma_v, (int, float)) and math.isfinite(sigma_v) and sigma_v >= 0):
        raise NoiseError(f"voltage spread must be finite and not negative, got {sigma_v!r}")
    return sigma_v * capacitance / current


def jitter_current_density(sigma_t, step_rate, rate_per_amp):
    """Input current density, flat in band, that gives the count noise of independent step jitter.

    With independent steps of spread sigma_t at a rate F (cells times the ring frequency),
    the step rate has a one-sided density of 2 F^3 sigma_t^2, which the slope dF/dI of the
    ring law refers to the input.
    """
    _positive(step_rate=step_rate, rate_per_amp=rate_per_amp)
    if not (isinstance(sigma_t, (int, float)) and math.isfinite(sigma_t) and sigma_t >= 0):
        raise NoiseError(f"jitter must be finite and not negative, got {sigma_t!r}")
    return math.sqrt(2 * step_rate ** 3) * sigma_t / rate_per_amp


def threshold_current_density(v_density, capacitance, current, step_rate, rate_per_amp, cells=5):
    """Input current density from slow threshold noise, independent in each of the cells.

    Threshold noise slower than a step moves the step time by C/I per volt. Each cell sets
    one step in cells, so the mean step time moves by C v / (I sqrt(cells)), and the step
    rate by F^2 times that.
    """
    _positive(capacitance=capacitance, current=current, step_rate=step_rate,
              rate_per_amp=rate_per_amp, cells=cells)
    if not (isinstance(v_density, (int, float)) and math.isfinite(v_density) and v_density >= 0):
        raise NoiseError(f"noise density must be finite and not negative, got {v_density!r}")
    step_shift = v_density * capacitance / current / math.sqrt(cells)
    return step_rate ** 2 * step_shift / rate_per_amp
