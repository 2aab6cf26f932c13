import numpy as np
import pytest

from gorcdc import MeasurementError
from gorcdc.startup import StartupError, start_time

VDD = 1.8
US = 1e-6
T_EN = 1 * US
T_STOP = 40 * US
PERIOD = 1.26 * US
EDGE = 0.2e-9
# periods after en: the fifth is 3% long, the rest settled
SETTLING = [1.5, 1.3, 1.15, 1.08, 1.03] + [1.0] * 40


def rises_of(scale, first, count_until):
    rises = [first]
    for ratio in scale:
        if rises[-1] + ratio * PERIOD > count_until:
            break
        rises.append(rises[-1] + ratio * PERIOD)
    return np.array(rises)


def ring(scale=SETTLING, t_stop=T_STOP, stall=None, end=None):
    """Five phis, cell k rising k fifths of a period after cell 0, half a period high."""
    times, waves = set(), []
    per_cell = []
    for cell in range(5):
        rises = rises_of(scale, T_EN + 0.3 * US + cell * PERIOD / 5, stall or t_stop)
        points = [(0.0, 0.0)]
        for rise in rises:
            for moment, level in ((rise, VDD), (rise + PERIOD / 2, 0.0)):
                points += [(moment - EDGE / 2, points[-1][1]), (moment + EDGE / 2, level)]
        points.append((t_stop, points[-1][1]))
        per_cell.append((rises, points))
        times.update(point[0] for point in points)
    t = np.array(sorted(time for time in times if time <= (end or t_stop)))
    for rises, points in per_cell:
        waves.append(np.interp(t, *zip(*points)))
    return t, waves, [rises for rises, _ in per_cell]


def test_known_start_time():
    t, phi, rises = ring()
    # every cell settles at the edge that ends its fifth period, 3% long; cell 4 last
    expected = rises[4][5] - T_EN
    assert start_time(t, phi, VDD, T_EN, T_STOP) == pytest.approx(expected, abs=1e-12)
    assert expected == pytest.approx(0.3 * US + 0.8 * PERIOD + 6.06 * PERIOD, rel=1e-9)


def test_band_sets_the_start():
    # a 1% band catches the fifth period too, and a 4% band lets the fourth in
    t, phi, rises = ring([1.5, 1.3, 1.15, 1.03, 1.015] + [1.0] * 40)
    assert start_time(t, phi, VDD, T_EN, T_STOP) == pytest.approx(rises[4][4] - T_EN, abs=1e-12)
    assert start_time(t, phi, VDD, T_EN, T_STOP, within=0.01) == pytest.approx(
        rises[4][5] - T_EN, abs=1e-12)
    assert start_time(t, phi, VDD, T_EN, T_STOP, within=0.04) == pytest.approx(
        rises[4][3] - T_EN, abs=1e-12)


def test_stalled_ring_is_rejected():
    # toggles, settled, until 19 us after en and then stops; the old rule read a start
    t, phi, _ = ring(stall=T_EN + 19 * US)
    with pytest.raises(StartupError, match="stopped toggling"):
        start_time(t, phi, VDD, T_EN, T_STOP)


def test_truncated_run_is_rejected():
    t, phi, _ = ring(end=30 * US)
    with pytest.raises(StartupError, match="truncated"):
        start_time(t, phi, VDD, T_EN, T_STOP)


def test_ring_still_settling_at_the_end_is_rejected():
    # each period 6% of PERIOD longer than the last, so the last three spread over 6%
    t, phi, _ = ring([1.0] * 5 + [1.0 + 0.06 * n for n in range(1, 40)])
    with pytest.raises(StartupError, match="not settled"):
        start_time(t, phi, VDD, T_EN, T_STOP)


def test_too_few_edges():
    t, phi, _ = ring(stall=T_EN + 6 * US, t_stop=8 * US)
    with pytest.raises(StartupError, match="need 6"):
        start_time(t, phi, VDD, T_EN, 8 * US)


@pytest.mark.parametrize("vdd, t_en, t_stop, within, count", [
    (0.0, T_EN, T_STOP, 0.02, 5), (VDD, T_STOP, T_STOP, 0.02, 5), (VDD, T_EN, T_STOP, 0.0, 5),
    (VDD, T_EN, T_STOP, 0.02, 4), (VDD, float("nan"), T_STOP, 0.02, 5), ("1V8", T_EN, T_STOP, 0.02, 5),
])
def test_rejects_bad_arguments(vdd, t_en, t_stop, within, count):
    t, phi, _ = ring()
    with pytest.raises(StartupError):
        start_time(t, phi[:count], vdd, t_en, t_stop, within)


def test_error_is_a_measurement_error():
    assert issubclass(StartupError, MeasurementError)
