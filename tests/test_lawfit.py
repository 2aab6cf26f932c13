import math

import numpy as np
import pytest

from gorcdc import MeasurementError
from gorcdc.lawfit import LawFitError, fit_law

CHARGE = 100e-15
DEAD_TIME = 2e-9
CURRENTS = np.array([200e-9, 250e-9, 300e-9, 350e-9, 400e-9])


def law(current, charge=CHARGE, dead_time=DEAD_TIME):
    return 1.0 / (5 * (charge / current + dead_time))


def test_fits_known_law():
    result = fit_law(CURRENTS, law(CURRENTS))
    assert result.charge == pytest.approx(CHARGE, rel=1e-9)
    assert result.dead_time == pytest.approx(DEAD_TIME, rel=1e-6)
    assert result.gain == pytest.approx(2e12, rel=1e-9)
    assert result.residual < 1e-12
    assert result.frequency(CURRENTS) == pytest.approx(law(CURRENTS), rel=1e-12)


def test_catches_doubled_dead_time():
    doubled = fit_law(CURRENTS, law(CURRENTS, dead_time=2 * DEAD_TIME))
    assert doubled.dead_time == pytest.approx(2 * DEAD_TIME, rel=1e-6)
    assert fit_law(CURRENTS, law(CURRENTS)).dead_time != pytest.approx(2 * DEAD_TIME, rel=0.01)


def test_order_does_not_matter():
    order = [3, 0, 4, 1, 2]
    result = fit_law(CURRENTS[order], law(CURRENTS)[order])
    assert result.dead_time == pytest.approx(DEAD_TIME, rel=1e-6)


def test_three_points_are_enough():
    result = fit_law(CURRENTS[:3], law(CURRENTS[:3]))
    assert result.charge == pytest.approx(CHARGE, rel=1e-9)


def test_residual_shows_one_bad_point():
    frequencies = law(CURRENTS)
    frequencies[2] *= 1.001

    # the fit takes up part of the 0.1% error, by the leverage of the point
    residual = fit_law(CURRENTS, frequencies).residual
    assert 0.5e-3 < residual < 1.0e-3


@pytest.mark.parametrize("currents, frequencies, message", [
    (CURRENTS[:2], law(CURRENTS[:2]), "at least 3"),
    (CURRENTS, law(CURRENTS)[:4], "5 currents but 4"),
    (np.r_[CURRENTS[:4], 0.0], np.r_[law(CURRENTS[:4]), 1e5], "not positive"),
    (CURRENTS, np.r_[law(CURRENTS[:4]), -1e5], "not positive"),
    (CURRENTS, np.r_[law(CURRENTS[:4]), math.nan], "not finite"),
    (np.r_[CURRENTS[:4], math.inf], law(CURRENTS), "not finite"),
    (np.r_[CURRENTS[:4], CURRENTS[1]], law(np.r_[CURRENTS[:4], CURRENTS[1]]), "repeated"),
    (CURRENTS, law(CURRENTS)[::-1], "does not rise"),
])
def test_rejects_bad_points(currents, frequencies, message):
    with pytest.raises(LawFitError, match=message):
        fit_law(currents, frequencies)


def test_error_is_a_measurement_error():
    assert issubclass(LawFitError, MeasurementError)


def test_fit_giving_a_negative_period_is_rejected():
    # 1/I at 1 to 5 units and a period that jumps only at the last point: the line
    # rises (Q > 0) but runs below zero at the first point
    currents = 500e-9 / np.arange(1, 6)
    periods = np.array([1e-9, 1e-9, 1e-9, 1e-9, 1e-6])
    inverse = 1 / currents
    slope, intercept = np.polyfit(inverse, periods, 1)
    assert slope > 0 and slope * inverse[0] + intercept < 0
    with pytest.raises(LawFitError, match="negative period"):
        fit_law(currents, 1 / (5 * periods))
