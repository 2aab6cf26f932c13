import numpy as np
import pytest

from gorcdc import MeasurementError
from gorcdc.waveform import (WaveformError, check_reaches, crossings, echoed, edges, read_wrdata,
                             value_at, window_edges)

RING_NAMES = ["time"] + [f"x{cell}" for cell in range(5)] + [f"phi{cell}" for cell in range(5)]


def test_reads_every_vector(cases):
    waves = read_wrdata(cases / "ring_equal.txt")
    assert list(waves) == RING_NAMES
    assert all(wave.shape == waves["time"].shape for wave in waves.values())
    assert np.all(np.diff(waves["time"]) > 0)

    # preset state at t = 0
    assert waves["time"][0] == 0.0
    assert waves["x0"][0] == 1.8 and waves["x1"][0] == 0.0
    assert waves["phi3"][0] == 1.8 and waves["phi4"][0] == 0.0


def test_selects_requested_vectors(cases):
    waves = read_wrdata(cases / "ring_equal.txt", ["phi2", "x4"])
    assert list(waves) == ["time", "phi2", "x4"]


def test_missing_vector(cases):
    with pytest.raises(WaveformError, match="x5"):
        read_wrdata(cases / "ring_equal.txt", ["x0", "x5"])


def test_missing_file(cases):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(cases / "no_such_run.txt")


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty file"),
    ("header_only.txt", "header only"),
    ("truncated.txt", "truncated"),
    ("truncated_in_field.txt", "truncated"),
    ("garbled.txt", "non-numeric"),
    ("short_row.txt", "fields, header has 11"),
    ("time_backwards.txt", "not strictly increasing"),
])
def test_rejects_bad_case(cases, name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(cases / name)


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" v(out)          time\n 0.0 1.0\n", "expected 'time'"),
    (" time  a\n 0.0 1.0\n\n 1.0 2.0\n", "blank line"),
    (" time  a\n 0.0 1.0\n 1.0 nan\n", "non-finite"),
    (" time  a\n 0.0 1.0\n 1.0 2.0\n 1.0 3.0\n", "not strictly increasing"),
    (" time  a  a\n 0.0 1.0 1.0\n", "repeated vector"),
])
def test_rejects_bad_text(tmp_path, text, message):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        read_wrdata(path)


def test_reads_a_dc_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  v(b)\n 0.0 1.8\n 0.5 1.7\n 1.0 0.1\n")
    waves = read_wrdata(path, ["v(b)"], scale="v-sweep")
    assert list(waves) == ["v-sweep", "v(b)"]
    assert waves["v(b)"] == pytest.approx([1.8, 1.7, 0.1])
    with pytest.raises(WaveformError, match="expected 'time'"):
        read_wrdata(path)
    path.write_text(" v-sweep  v(b)\n 0.0 1.8\n 0.0 1.7\n")
    with pytest.raises(WaveformError, match="v-sweep is not strictly increasing"):
        read_wrdata(path, scale="v-sweep")


def test_error_is_a_measurement_error():
    assert issubclass(WaveformError, MeasurementError)


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert crossings(t, y, 0.5, "rising") == pytest.approx([0.25, 2.25])
    assert crossings(t, y, 0.5, "falling") == pytest.approx([1.75, 3.75])
    assert crossings(t, y, 0.5, "rising", start=1.0) == pytest.approx([2.25])


def test_sample_on_level_counts_once():
    t = np.arange(5.0)
    y = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert crossings(t, y, 1.0, "rising") == pytest.approx([1.0])
    assert crossings(t, y, 1.0, "falling") == pytest.approx([3.0])


@pytest.mark.parametrize("t, y, edge", [
    ([0.0, 1.0], [0.0, 1.0], "up"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "rising"),
    ([0.0, 1.0], [0.0, 1.0, 2.0], "rising"),
    ([0.0], [0.0], "rising"),
])
def test_crossings_reject_bad_input(t, y, edge):
    with pytest.raises(WaveformError):
        crossings(t, y, 0.5, edge)


def test_value_at_stays_inside():
    t, y = [0.0, 1.0], [0.0, 2.0]
    assert value_at(t, y, [0.25]) == pytest.approx([0.5])
    with pytest.raises(WaveformError, match="outside"):
        value_at(t, y, [1.5])


def _edge_with_dip():
    # 0 V until 10 ns, up to 0.95 V at 11 ns, a kickback dip to 0.85 V at 11.5 ns,
    # then on to 1.8 V at 13 ns; down again from 50 ns to 52 ns
    t = np.array([0, 10, 11, 11.5, 12, 13, 50, 52, 60]) * 1e-9
    y = np.array([0, 0, 0.95, 0.85, 0.95, 1.8, 1.8, 0, 0])
    return t, y


def test_edges_count_a_dipping_edge_once():
    t, y = _edge_with_dip()
    assert crossings(t, y, 0.9, "rising").size == 2
    rising = edges(t, y, 1.8, "rising")
    assert rising.size == 1
    # the last vdd/2 crossing before 0.75 vdd, on the 11.5 to 12 ns segment
    assert rising[0] == pytest.approx(11.75e-9)
    falling = edges(t, y, 1.8, "falling")
    assert falling.size == 1
    assert falling[0] == pytest.approx(51e-9)


def test_edges_of_a_clean_clock():
    t = np.arange(0, 10.001, 0.01) * 1e-6
    y = np.where((t * 1e6) % 1 < 0.5, 1.8, 0.0)
    assert edges(t, y, 1.8, "rising").size == 10
    assert edges(t, y, 1.8, "falling").size == 10
    assert edges(t, y, 1.8, "rising", start=5e-6).size == 5


@pytest.mark.parametrize("vdd", [0.0, -1.8, float("nan")])
def test_edges_reject_bad_supply(vdd):
    t, y = _edge_with_dip()
    with pytest.raises(WaveformError):
        edges(t, y, vdd, "rising")


def test_edges_reject_bad_edge_name():
    t, y = _edge_with_dip()
    with pytest.raises(WaveformError):
        edges(t, y, 1.8, "up")


def test_edges_dip_after_the_far_level():
    # falls at 5.5 ns; rises through 0.9 V at 10.5 ns and past 1.35 V, dips back to 0.7 V
    # (below vdd/2, above 0.45 V) at 12 ns and rises on; falls at 14.5 ns past 0.45 V,
    # kicks back up to 1.1 V (above vdd/2, below 1.35 V) at 16 ns and falls on
    t = np.array([0, 5, 6, 10, 11, 12, 13, 14, 15, 16, 17, 20]) * 1e-9
    y = np.array([1.8, 1.8, 0, 0, 1.8, 0.7, 1.8, 1.8, 0, 1.1, 0, 0])
    assert crossings(t, y, 1.35, "rising").size == 2
    assert crossings(t, y, 0.45, "falling").size == 3
    # one edge each: a dip after the far level neither re-arms the edge nor fires it twice
    assert edges(t, y, 1.8, "rising") == pytest.approx([10.5e-9])
    assert edges(t, y, 1.8, "falling") == pytest.approx([5.5e-9, 14.5e-9])


def test_edges_dip_after_the_far_level_not_through_the_middle():
    # a dip from 1.8 V to 1.2 V after the edge: no new vdd/2 crossing, still one edge
    t = np.array([0, 10, 11, 12, 13, 20, 21, 22, 23, 30]) * 1e-9
    y = np.array([0, 0, 1.8, 1.2, 1.8, 1.8, 0, 0.6, 0, 0])
    assert crossings(t, y, 1.35, "rising").size == 2
    assert edges(t, y, 1.8, "rising") == pytest.approx([10.5e-9])
    assert edges(t, y, 1.8, "falling") == pytest.approx([20.5e-9])


def test_edges_old_return_does_not_rearm():
    # a full cycle first, so a return to the near level lies before the dipping edge
    t = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8, 9]) * 1e-9
    y = np.array([0, 1.8, 1.8, 0, 0, 1.8, 0.6, 1.8, 1.8, 1.8])
    assert edges(t, y, 1.8, "rising") == pytest.approx([0.5e-9, 4.5e-9])
    assert edges(t, y, 1.8, "falling") == pytest.approx([2.5e-9])


# window checks

def clock(rises, t_stop, high=0.5e-6, swing=1.8, edge=2e-9):
    """Square wave rising (vdd/2) at each of rises and falling high later, sampled to t_stop."""
    times, values = [0.0], [0.0]
    for rise in rises:
        for moment, level in ((rise, swing), (rise + high, 0.0)):
            times.extend([moment - edge / 2, moment + edge / 2])
            values.extend([values[-1], level])
    times.append(t_stop)
    values.append(values[-1])
    return np.array(times), np.array(values)


def test_check_reaches():
    t = np.linspace(0, 10e-6, 11)
    check_reaches(t, 10e-6)
    check_reaches(t, 10e-6 * (1 + 0.5e-6))
    check_reaches(t, 5e-6)
    with pytest.raises(WaveformError, match="truncated"):
        check_reaches(t, 10e-6 * (1 + 2e-6))
    with pytest.raises(WaveformError, match="truncated"):
        check_reaches(t[:8], 10e-6)
    with pytest.raises(WaveformError):
        check_reaches(t, float("nan"))


def test_window_edges_of_a_steady_clock():
    t, y = clock(np.arange(1, 10) * 1e-6, 10e-6)
    found = window_edges(t, y, 1.8, 2.5e-6, 9.8e-6)
    assert found == pytest.approx(np.arange(3, 10) * 1e-6)
    falling = window_edges(t, y, 1.8, 2.4e-6, 9.8e-6, edge="falling")
    assert falling == pytest.approx(np.arange(2.5, 10) * 1e-6)


def test_window_edges_need_the_whole_window():
    t, y = clock(np.arange(1, 10) * 1e-6, 10e-6)
    with pytest.raises(WaveformError, match="truncated"):
        window_edges(t, y, 1.8, 2.5e-6, 10.5e-6)


def test_window_edges_need_enough_edges():
    t, y = clock(np.arange(1, 10) * 1e-6, 10e-6)
    with pytest.raises(WaveformError, match="3 rising edges.*need 4"):
        window_edges(t, y, 1.8, 2.5e-6, 5.2e-6)
    assert window_edges(t, y, 1.8, 2.5e-6, 5.2e-6, min_edges=3).size == 3


@pytest.mark.parametrize("growth, drifts", [(0.0002, False), (0.003, True), (-0.003, True)])
def test_window_edges_catch_a_drifting_period(growth, drifts):
    # each period longer than the last by growth, so the halves differ by about 5 growth
    periods = 1e-6 * (1 + growth) ** np.arange(9)
    rises = 1e-6 + np.concatenate([[0], np.cumsum(periods)])
    t, y = clock(rises, rises[-1] + 0.9e-6)
    if drifts:
        with pytest.raises(WaveformError, match="drifts"):
            window_edges(t, y, 1.8, 0.5e-6, rises[-1] + 0.5e-6)
    else:
        assert window_edges(t, y, 1.8, 0.5e-6, rises[-1] + 0.5e-6).size == 10
    # a looser drift limit lets the same window through
    assert window_edges(t, y, 1.8, 0.5e-6, rises[-1] + 0.5e-6, drift=0.05).size == 10


def test_window_edges_catch_a_ring_that_stops():
    t, y = clock(np.arange(1, 7) * 1e-6, 10e-6)
    with pytest.raises(WaveformError, match="stopped toggling"):
        window_edges(t, y, 1.8, 0.5e-6, 10e-6)
    # the last edge 1.4 periods before the end is still fine
    assert window_edges(t, y, 1.8, 0.5e-6, 7.4e-6).size == 6


@pytest.mark.parametrize("begin, end, drift, min_edges", [
    (5e-6, 5e-6, 0.002, 4), (6e-6, 5e-6, 0.002, 4), (0.0, float("nan"), 0.002, 4),
    (0.0, 9e-6, -0.1, 4), (0.0, 9e-6, 0.002, 2), (0.0, 9e-6, 0.002, 4.5),
])
def test_window_edges_reject_bad_window(begin, end, drift, min_edges):
    t, y = clock(np.arange(1, 10) * 1e-6, 10e-6)
    with pytest.raises(WaveformError):
        window_edges(t, y, 1.8, begin, end, drift=drift, min_edges=min_edges)


LOG = """Circuit: gorcdc ring
mim_unit_ff = 3.102345e+01
law = 2
law_dead_time = 1.5e-09   
level_v = nan
"""


def test_echoed_reads_one_value():
    assert echoed(LOG, "mim_unit_ff") == pytest.approx(31.02345)
    assert echoed(LOG, "law_dead_time") == 1.5e-9
    # a name that ends another is not read
    assert echoed(LOG, "law") == 2


@pytest.mark.parametrize("log, name", [(LOG, "gain_y"), (LOG + "law = 3\n", "law"),
                                       (LOG, "level_v"), ("ib_na = 4..2\n", "ib_na")])
def test_echoed_needs_exactly_one_finite_number(log, name):
    with pytest.raises(WaveformError):
        echoed(log, name)
