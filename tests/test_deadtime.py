import importlib.util
import pathlib

import numpy as np
import pytest

from gorcdc import MeasurementError
from gorcdc.deadtime import (CellDelays, DeadTimeError, cell_delays, fit_dead_time, ramp_currents,
                             switching_level)
from gorcdc.waveform import crossings, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)

VDD = 1.8
VTH = make_cases.VTH
RAMP = make_cases.RAMP
AFTER_STARTUP = 2.6e-6
NS = 1e-9
PS = 1e-12


def load(name):
    waves = read_wrdata(CASES / name)
    x = [waves[f"x{cell}"] for cell in range(5)]
    phi = [waves[f"phi{cell}"] for cell in range(5)]
    current = [waves[f"i{cell}"] for cell in range(5)] if "i0" in waves else None
    return waves["time"], x, phi, current


def delays(name, begin=0.0, **options):
    t, x, phi, _ = load(name)
    return cell_delays(t, x, phi, VDD, VTH, begin, t[-1], **options)


def assert_ns(values, expected):
    """Each value within 1 ps of the expected ns, so half or double a delay fails."""
    assert np.abs(np.array(values) - np.array(expected) * NS).max() < PS, values


# switching level from a DC sweep

def sweep(trip=0.8003, gain=9.0):
    x = np.linspace(0.0, 2.0, 2001)
    return x, np.clip(VDD / 2 - gain * (x - trip), 0.0, VDD)


def test_switching_level_interpolates():
    x, out = sweep()
    assert switching_level(x, out, VDD) == pytest.approx(0.8003, abs=1e-9)
    assert switching_level(x, out, 1.62) == pytest.approx(0.8003 + 0.09 / 9, abs=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda x, out: (x, VDD - out), "falling 0 and rising 1"),        # a rising stage
    (lambda x, out: (x, np.where(x > 1.5, VDD, out)), "falling 1 and rising 1"),
    (lambda x, out: (x, np.where((x > 1.2) & (x < 1.3), VDD, out)), "falling 2"),
    (lambda x, out: (x, np.full_like(out, VDD)), "falling 0"),
    (lambda x, out: (x[::-1], out[::-1]), "not strictly increasing"),
    (lambda x, out: (x, out[:-1]), "shape"),
    (lambda x, out: (x, np.where(x == 1.0, np.nan, out)), "non-finite"),
    (lambda x, out: (x[:1], out[:1]), "two points"),
])
def test_switching_level_rejects(change, message):
    with pytest.raises(DeadTimeError, match=message):
        switching_level(*change(*sweep()), VDD)


# delays of equal cells

def test_equal_cells_give_known_delay():
    result = delays("ring_equal.txt", AFTER_STARTUP)
    assert isinstance(result, CellDelays)
    # UP + DOWN of make_cases.py, in every cell; half or double of it is caught
    assert_ns(result.per_cell, [2.0] * 5)
    assert result.period == pytest.approx(1260 * NS, rel=1e-6)
    assert all(count >= 5 for count in result.cycles)


def test_window_on_startup_is_rejected():
    # the first ten steps carry 3 ns more, so the period drifts inside the window
    with pytest.raises(DeadTimeError, match="drifts"):
        delays("ring_equal.txt", 0.0)


# worst cell, with ramps, rises and falls that all differ per cell

@pytest.mark.parametrize("name, expected, worst", [
    ("ring_increasing.txt", [1.2, 1.6, 2.0, 2.4, 2.8], 4),
    ("ring_decreasing.txt", [2.8, 2.4, 2.0, 1.6, 1.2], 0),
])
def test_worst_cell_in_either_order(name, expected, worst):
    result = delays(name)
    assert_ns(result.per_cell, expected)
    assert int(np.argmax(result.per_cell)) == worst
    assert all(count >= 5 for count in result.cycles)


@pytest.mark.parametrize("name, slow", [("ring_slow_first.txt", 0), ("ring_slow_last.txt", 4)])
def test_one_slow_cell_reads_only_there(name, slow):
    result = delays(name)
    expected = [2.0] * 5
    expected[slow] = 6.0
    assert_ns(result.per_cell, expected)
    # the old measure, period / 5 less the cell's ramp, spread it as 2.8 ns over every cell
    assert result.period / 5 - RAMP == pytest.approx(2.8 * NS, abs=PS)


def test_short_ramp_does_not_leak_into_the_delay():
    result = delays("ring_short_ramp.txt")
    assert_ns(result.per_cell, [2.0] * 5)
    # the old measure read 4.0 ns for the cell whose ramp is 1% short
    assert result.period / 5 - 0.99 * RAMP == pytest.approx(4.0 * NS, abs=PS)


# wrong edges

@pytest.mark.parametrize("shift", [1, 2, 3, 4])
def test_phases_out_of_cell_order_are_rejected(shift):
    # shift 4 pairs x[k] with phi[k], the others with phi[k+2], phi[k+3], phi[k+4];
    # each of those falls a step or more after x[k] crosses, not a dead time after
    t, x, phi, _ = load("ring_equal.txt")
    turned = [phi[(cell + shift) % 5] for cell in range(5)]
    with pytest.raises(DeadTimeError, match="fifth of the period|does not fall"):
        cell_delays(t, x, turned, VDD, VTH, AFTER_STARTUP, t[-1])


def test_level_is_where_the_delay_starts():
    # a level below the ramp's end starts the delay earlier, on the 250 ns ramp
    t, x, phi, _ = load("ring_equal.txt")
    lower = cell_delays(t, x, phi, VDD, VTH / 2, AFTER_STARTUP, t[-1])
    assert_ns(lower.per_cell, [2.0 + 125.0] * 5)


def test_each_cell_starts_at_its_own_level():
    # under mismatch each cell switches at its own x; a lower level for cell 2 alone
    # moves only cell 2's delay, by the 125 ns of ramp between the two levels
    t, x, phi, _ = load("ring_equal.txt")
    own = cell_delays(t, x, phi, VDD, [VTH, VTH, VTH / 2, VTH, VTH], AFTER_STARTUP, t[-1])
    assert_ns(own.per_cell, [2.0, 2.0, 127.0, 2.0, 2.0])
    same = cell_delays(t, x, phi, VDD, np.full(5, VTH), AFTER_STARTUP, t[-1])
    assert_ns(same.per_cell, [2.0] * 5)


def dipped(depth):
    """ring_equal with x[2] pulled down to depth right after each crossing in the window."""
    t, x, phi, _ = load("ring_equal.txt")
    wave = x[2].copy()
    for crossing in crossings(t, wave, VTH, "rising", start=AFTER_STARTUP):
        after = np.searchsorted(t, crossing + 1e-15)
        wave[after] = depth
    return t, x[:2] + [wave] + x[3:], phi


def test_short_dip_at_the_switching_counts_once():
    t, x, phi = dipped(VTH - 0.005)
    plain = load("ring_equal.txt")[1][2]
    assert (crossings(t, x[2], VTH, "rising", start=AFTER_STARTUP).size
            == 2 * crossings(t, plain, VTH, "rising", start=AFTER_STARTUP).size)
    assert_ns(cell_delays(t, x, phi, VDD, VTH, AFTER_STARTUP, t[-1]).per_cell, [2.0] * 5)


def test_second_crossing_before_the_edge_is_rejected():
    # a fall below half the level is a new ramp, which must end in its own edge
    t, x, phi = dipped(0.3 * VTH)
    with pytest.raises(DeadTimeError, match=r"cell 2: .*phi\[3\] does not fall before x\[2\] crosses"):
        cell_delays(t, x, phi, VDD, VTH, AFTER_STARTUP, t[-1])


def test_crossing_at_the_end_of_the_data_is_rejected():
    t, x, phi, _ = load("ring_equal.txt")
    crossing = crossings(t, x[1], VTH, "rising", start=8e-6)[0]
    keep = t <= crossing + 1 * NS
    with pytest.raises(DeadTimeError, match="data ends"):
        cell_delays(t[keep], [w[keep] for w in x], [w[keep] for w in phi], VDD, VTH,
                    AFTER_STARTUP, t[keep][-1])


# rejected input

def test_truncated_run_is_rejected():
    t, x, phi, _ = load("ring_equal.txt")
    keep = t < 8e-6
    with pytest.raises(DeadTimeError, match="truncated"):
        cell_delays(t[keep], [w[keep] for w in x], [w[keep] for w in phi], VDD, VTH,
                    AFTER_STARTUP, t[-1])


def test_truncated_and_garbled_files_never_reach_a_delay(cases):
    for name in ("truncated.txt", "truncated_in_field.txt", "garbled.txt", "short_row.txt"):
        with pytest.raises(MeasurementError):
            delays(name)


def test_garbled_values_are_rejected():
    t, x, phi, _ = load("ring_equal.txt")
    wave = x[3].copy()
    wave[100] = np.nan
    with pytest.raises(DeadTimeError, match=r"x\[3\]: .*non-finite"):
        cell_delays(t, x[:3] + [wave] + x[4:], phi, VDD, VTH, AFTER_STARTUP, t[-1])
    with pytest.raises(DeadTimeError, match=r"phi\[0\]: .*shape"):
        cell_delays(t, x, [phi[0][:-1]] + phi[1:], VDD, VTH, AFTER_STARTUP, t[-1])


def test_too_few_cycles():
    with pytest.raises(DeadTimeError, match="need 7"):
        delays("ring_equal.txt", AFTER_STARTUP, min_cycles=7)
    t, x, phi, _ = load("ring_equal.txt")
    with pytest.raises(DeadTimeError, match="need 4"):
        cell_delays(t, x, phi, VDD, VTH, 7.0e-6, 10.0e-6)


@pytest.mark.parametrize("vdd, level, begin, end", [
    (1.8, 0.0, AFTER_STARTUP, 10e-6), (1.8, 1.8, AFTER_STARTUP, 10e-6),
    (1.8, np.nan, AFTER_STARTUP, 10e-6), (0.0, 0.8, AFTER_STARTUP, 10e-6),
    ("1V8", 0.8, AFTER_STARTUP, 10e-6), (1.8, 0.8, 5e-6, 5e-6), (1.8, 0.8, 5e-6, 4e-6),
    (1.8, [0.8] * 4, AFTER_STARTUP, 10e-6), (1.8, [0.8] * 6, AFTER_STARTUP, 10e-6),
    (1.8, [0.8] * 4 + [1.8], AFTER_STARTUP, 10e-6), (1.8, [0.8] * 4 + ["0.8"], AFTER_STARTUP, 10e-6),
    (1.8, [0.8] * 4 + [True], AFTER_STARTUP, 10e-6), (1.8, "0.8", AFTER_STARTUP, 10e-6),
])
def test_rejects_bad_levels(vdd, level, begin, end):
    t, x, phi, _ = load("ring_equal.txt")
    with pytest.raises(DeadTimeError):
        cell_delays(t, x, phi, vdd, level, begin, end)


def test_rejects_four_cells():
    t, x, phi, _ = load("ring_equal.txt")
    with pytest.raises(DeadTimeError, match="expected 5"):
        cell_delays(t, x[:4], phi, VDD, VTH, AFTER_STARTUP, t[-1])


# ramp currents

LAW = {round(current * 1e9): current for current in make_cases.LAW_CURRENTS}


@pytest.mark.parametrize("nano", sorted(LAW))
def test_ramp_currents_are_the_ramp_means(nano):
    t, x, phi, current = load(f"ring_law_{nano}.txt")
    found = ramp_currents(t, current, x, phi, VDD, VTH, 0.0, t[-1])
    expected = np.array(make_cases.MISMATCH) * LAW[nano]
    # the current is 1.05 I held low and 0 high, so any time outside the ramps shows
    assert np.array(found) == pytest.approx(expected, rel=1e-6)


def test_ramp_currents_take_a_level_a_cell():
    # a higher level for cell 3 alone lengthens only cell 3's ramps, over which the current falls
    t, x, phi, current = load("ring_law_300.txt")
    common = ramp_currents(t, current, x, phi, VDD, VTH, 0.0, t[-1])
    own = ramp_currents(t, current, x, phi, VDD, [VTH, VTH, VTH, 1.1 * VTH, VTH], 0.0, t[-1])
    assert np.array(own)[[0, 1, 2, 4]] == pytest.approx(np.array(common)[[0, 1, 2, 4]], rel=1e-9)
    assert own[3] != pytest.approx(common[3], rel=1e-6)


def test_ramp_currents_use_whole_ramps_only():
    # a window ending inside a ramp of x[0]: the current falls over each ramp, so a ramp
    # cut at the window's end would read above the mean
    t, x, phi, current = load("ring_law_300.txt")
    whole = ramp_currents(t, current, x, phi, VDD, VTH, 0.0, t[-1])
    last = crossings(t, x[0], VTH, "rising")[-1]
    part = ramp_currents(t, current, x, phi, VDD, VTH, 0.0, last - 100 * NS)
    assert np.array(part) == pytest.approx(np.array(whole), rel=1e-6)


def test_ramp_currents_need_the_sign_into_x():
    t, x, phi, current = load("ring_law_300.txt")
    with pytest.raises(DeadTimeError, match="not positive"):
        ramp_currents(t, [-wave for wave in current], x, phi, VDD, VTH, 0.0, t[-1])


def test_ramp_currents_reject_a_truncated_run():
    t, x, phi, current = load("ring_law_300.txt")
    keep = t < 0.8 * t[-1]
    with pytest.raises(DeadTimeError, match="truncated"):
        ramp_currents(t[keep], [w[keep] for w in current], [w[keep] for w in x],
                      [w[keep] for w in phi], VDD, VTH, 0.0, t[-1])


@pytest.mark.parametrize("shift", [1, 2, 3, 4])
def test_ramp_currents_reject_phases_out_of_order(shift):
    # a release by any phi but phi[k-1] finds x[k] high, or held low for two steps
    t, x, phi, current = load("ring_law_300.txt")
    turned = [phi[(cell + shift) % 5] for cell in range(5)]
    with pytest.raises(DeadTimeError, match="not held low|fifths of the period"):
        ramp_currents(t, current, x, turned, VDD, VTH, 0.0, t[-1])


# dead time law per cell

def law_points():
    currents, found = [], []
    for nano in sorted(LAW):
        t, x, phi, current = load(f"ring_law_{nano}.txt")
        currents.append(ramp_currents(t, current, x, phi, VDD, VTH, 0.0, t[-1]))
        found.append(cell_delays(t, x, phi, VDD, VTH, 0.0, t[-1]).per_cell)
    return currents, found


def test_fit_recovers_dead_time_and_charge_from_the_ring():
    currents, found = law_points()
    fit = fit_dead_time(currents, found)
    assert np.array(fit.dead_time) == pytest.approx(make_cases.LAW_DEAD_TIME, rel=1e-4)
    assert np.array(fit.charge) == pytest.approx(make_cases.LAW_CHARGE, rel=1e-3)
    assert max(fit.residual) < 0.1 * PS
    assert fit.worst_cell == 3
    assert fit.worst == pytest.approx(2.3 * NS, rel=1e-4)
    # without the 1/I term, the delays average 0.28 to 0.64 ns above t_d
    mean = np.mean(found, axis=0)
    assert np.all(mean - np.array(make_cases.LAW_DEAD_TIME) > 0.2 * NS)


CELL_CURRENTS = np.outer([200e-9, 250e-9, 300e-9, 350e-9, 400e-9], [1.0, 0.98, 1.01, 1.0, 0.99])
DEAD = np.array([1.5, 1.7, 2.9, 2.0, 1.8]) * NS
CHARGE = np.array([0.1, 0.2, 0.05, 0.15, 0.3]) * 1e-15


def law(currents=CELL_CURRENTS, dead=DEAD, charge=CHARGE):
    return dead + charge / currents


def test_fit_of_known_law():
    fit = fit_dead_time(CELL_CURRENTS, law())
    assert np.array(fit.dead_time) == pytest.approx(DEAD, rel=1e-9)
    assert np.array(fit.charge) == pytest.approx(CHARGE, rel=1e-9)
    assert max(fit.residual) < 1e-20
    assert (fit.worst_cell, fit.worst) == (2, pytest.approx(2.9 * NS, rel=1e-9))
    # order of the currents does not matter, and lists work as well as arrays
    order = [3, 0, 4, 1, 2]
    again = fit_dead_time(CELL_CURRENTS[order].tolist(), law()[order].tolist())
    assert np.array(again.dead_time) == pytest.approx(DEAD, rel=1e-9)


def test_fit_shows_one_bad_point():
    found = law()
    found[2, 4] += 10 * PS
    fit = fit_dead_time(CELL_CURRENTS, found)
    assert 3 * PS < fit.residual[4] < 10 * PS
    assert max(fit.residual[:4]) < 1e-20


def test_three_currents_are_enough():
    fit = fit_dead_time(CELL_CURRENTS[:3], law()[:3])
    assert np.array(fit.dead_time) == pytest.approx(DEAD, rel=1e-9)


def bad(row, column, value, of="currents"):
    currents, found = CELL_CURRENTS.copy(), law()
    (currents if of == "currents" else found)[row, column] = value
    return currents, found


@pytest.mark.parametrize("currents, found, message", [
    (CELL_CURRENTS[:2], law()[:2], "at least 3"),
    (CELL_CURRENTS, law()[:4], "5 rows of currents but 4"),
    (CELL_CURRENTS[:, :4], law()[:, :4], "5-cell row"),
    (CELL_CURRENTS[:, 0], law()[:, 0], "5-cell row"),
    (*bad(1, 2, 0.0), "current is not positive"),
    (*bad(1, 2, -1e-7), "current is not positive"),
    (*bad(1, 2, np.nan), "current is not finite"),
    (*bad(1, 2, np.inf, "delays"), "delay is not finite"),
    (*bad(1, 2, -1e-9, "delays"), "delay is not positive"),
    (*bad(3, 1, CELL_CURRENTS[1, 1]), "cell 1: repeated current"),
    (CELL_CURRENTS, law(dead=DEAD - np.array([1.6, 0, 0, 0, 0]) * NS), "cell 0: fitted dead time"),
    ([["a"] * 5] * 3, law()[:3], "numbers"),
])
def test_fit_rejects_bad_points(currents, found, message):
    with pytest.raises(DeadTimeError, match=message):
        fit_dead_time(currents, found)


def test_error_is_a_measurement_error():
    assert issubclass(DeadTimeError, MeasurementError)
