"""Dead time per cell of the five-cell ring, on each cell's own edges."""

from dataclasses import dataclass
import numbers

import numpy as np

from gorcdc import MeasurementError, real_number
from gorcdc.waveform import (WaveformError, check_reaches, check_trace, crossings, edges,
                             window_edges)

CELLS = 5


class DeadTimeError(MeasurementError):
    pass


@dataclass(frozen=True)
class CellDelays:
    per_cell: tuple      # s, mean delay of cell k at index k
    cycles: tuple        # cycles averaged for each cell
    period: float        # s, mean ring period from the phi rising edges in the window


@dataclass(frozen=True)
class DeadTimeFit:
    dead_time: tuple     # s, t_d of cell k at index k
    charge: tuple        # C, S of cell k
    residual: tuple      # s, largest |delay - fit| of cell k
    worst_cell: int
    worst: float         # s, the largest t_d


def _real(value, label):
    return real_number(value, label, DeadTimeError)

def _traces(t, waves, label):
    if len(waves) != CELLS:
        raise DeadTimeError(f"expected {CELLS} {label} waveforms, got {len(waves)}")
    traces = []
    for cell, wave in enumerate(waves):
        try:
            t, trace = check_trace(t, wave)
        except WaveformError as error:
            raise DeadTimeError(f"{label}[{cell}]: {error}") from None
        traces.append(trace)
    return t, traces


def _levels(vdd, level, begin, end):
    """vdd, the five cells' switching levels and the window, checked.

    level is one number for every cell, or a sequence of five, one a cell: under
    mismatch each cell switches at its own x.
    """
    vdd = _real(vdd, "vdd")
    begin, end = _real(begin, "begin"), _real(end, "end")
    if vdd <= 0:
        raise DeadTimeError(f"vdd must be positive, got {vdd}")
    if isinstance(level, numbers.Real):
        levels = [level] * CELLS
    elif isinstance(level, (list, tuple, np.ndarray)) and len(level) == CELLS:
        levels = list(level)
    else:
        raise DeadTimeError(f"level must be a number or {CELLS} numbers, one a cell, got {level!r}")
    levels = tuple(_real(value, "level") for value in levels)
    for value in levels:
        if not 0 < value < vdd:
            raise DeadTimeError(f"switching level must lie between 0 and vdd, got {value}")
    if not begin < end:
        raise DeadTimeError(f"window {begin:.6g} to {end:.6g} s is empty")
    return vdd, levels, begin, end


def _window(t, phi, vdd, begin, end):
    """Rising edges of every phi in the window, after the settle, drift and toggling checks."""
    try:
        check_reaches(t, end)
        return [window_edges(t, wave, vdd, begin, end, "rising") for wave in phi]
    except WaveformError as error:
        raise DeadTimeError(f"window {begin:.6g} to {end:.6g} s: {error}") from None


def switching_level(x, out, vdd):
    """Switching level of a cell from its x driven up a slow ramp.

    x is swept upward (a DC sweep, or a transient ramp slow against the cell's
    delay) and out is the cell's output stage that falls as x rises; the
    level is the x at which out falls through vdd/2, linearly interpolated.
    Exactly one falling crossing and no rising one are allowed.
    """
    vdd = _real(vdd, "vdd")
    if vdd <= 0:
        raise DeadTimeError(f"vdd must be positive, got {vdd}")
    x = np.asarray(x, dtype=float)
    out = np.asarray(out, dtype=float)
    if x.ndim != 1 or out.shape != x.shape:
        raise DeadTimeError(f"sweep has shape {x.shape}, output has {out.shape}")
    if x.size < 2:
        raise DeadTimeError("a sweep needs at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(out))):
        raise DeadTimeError("sweep holds non-finite values")
    if np.any(np.diff(x) <= 0):
        raise DeadTimeError("swept x is not strictly increasing")
    falling = crossings(x, out, vdd / 2, "falling")
    rising = crossings(x, out, vdd / 2, "rising")
    if falling.size != 1 or rising.size:
        raise DeadTimeError(
            f"output crosses {vdd / 2:.4g} V falling {falling.size} and rising {rising.size} "
            f"times over the sweep, expected one falling crossing only: wrong node or sweep")
    return float(falling[0])


def _armed_crossings(t, x, level):
    """Rising crossings of level, each counted only once x has been below level / 2 since the last.

    Right after the cell switches, the swing of y couples back into x through the
    threshold stage's gate capacitance, and a few millivolts of dip can carry x back
    under the level for a moment; that is the same switching event, not a new ramp.
    """
    ups = crossings(t, x, level, "rising")
    returns = crossings(t, x, level / 2, "falling")
    kept = []
    for up in ups:
        if not kept or np.any((returns > kept[-1]) & (returns < up)):
            kept.append(up)
    return np.array(kept)


def cell_delays(t, x, phi, vdd, level, begin, end, min_cycles=3):
    """Mean delay of each cell, from x[k] rising through level to phi[k+1] falling, in a window.

    level is the switching level of every cell, or one a cell (see _levels).

    Every rising crossing of x[k] through level inside [begin, end] (after a dip
    below level / 2, so that a short dip at the switching does not count twice) is paired
    with the next falling edge (vdd/2) of phi[(k+1) % 5]; that edge must come
    before x[k] crosses again, and it may lie after end but not after the
    data. The window is checked on every phi's rising edges by window_edges
    (reached, settled, steady and still toggling), and period is the mean
    ring period from those edges.
    """
    t = np.asarray(t, dtype=float)
    t, x = _traces(t, x, "x")
    t, phi = _traces(t, phi, "phi")
    vdd, levels, begin, end = _levels(vdd, level, begin, end)
    if isinstance(min_cycles, bool) or not isinstance(min_cycles, numbers.Integral) or min_cycles < 1:
        raise DeadTimeError(f"min_cycles must be a positive integer, got {min_cycles!r}")
    rises = _window(t, phi, vdd, begin, end)
    period = float(np.mean(np.concatenate([np.diff(found) for found in rises])))

    per_cell, cycles = [], []
    for cell in range(CELLS):
        after = (cell + 1) % CELLS
        level = levels[cell]
        ups = _armed_crossings(t, x[cell], level)
        falls = edges(t, phi[after], vdd, "falling")
        delays = []
        for index in np.nonzero((ups >= begin) & (ups <= end))[0]:
            up = ups[index]
            following = ups[index + 1] if index + 1 < ups.size else np.inf
            fall = falls[falls > up]
            if fall.size == 0 or fall[0] >= following:
                where = "the data ends" if following == np.inf else f"x[{cell}] crosses again"
                raise DeadTimeError(
                    f"cell {cell}: x[{cell}] crosses {level:.4g} V at {up:.6g} s and phi[{after}] "
                    f"does not fall before {where}")
            delays.append(fall[0] - up)
        if len(delays) < min_cycles:
            raise DeadTimeError(
                f"cell {cell}: {len(delays)} cycles in {begin:.6g} to {end:.6g} s, "
                f"need {min_cycles}")
        mean = float(np.mean(delays))
        if mean <= 0:
            raise DeadTimeError(f"cell {cell}: mean delay {mean:.4g} s is not positive")
        # five ramps and five dead times make a period, and the ramps are far longer
        if mean >= period / CELLS:
            raise DeadTimeError(
                f"cell {cell}: delay {mean:.4g} s is over a fifth of the period "
                f"{period:.4g} s, so x and phi are not in cell order")
        per_cell.append(mean)
        cycles.append(len(delays))
    return CellDelays(per_cell=tuple(per_cell), cycles=tuple(cycles), period=period)


def _integral(t, y, begin, end):
    """Trapezoidal integral of y over [begin, end], with y interpolated at the ends."""
    inside = np.nonzero((t > begin) & (t < end))[0]
    times = np.concatenate([[begin], t[inside], [end]])
    values = np.concatenate([[np.interp(begin, t, y)], y[inside], [np.interp(end, t, y)]])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def ramp_currents(t, current, x, phi, vdd, level, begin, end):
    """Mean mirror output current of each cell during its ramps in [begin, end].

    A ramp of cell k runs from the falling edge (vdd/2) of phi[(k-1) % 5],
    which releases x[k], to the next rising crossing of x[k] through level.
    Every ramp that starts at or after begin and ends by end is used, and the
    result is the charge of those ramps over their time (trapezoidal), so the
    current outside the ramps does not count. current[k] is the current into
    x[k], and level is one for every cell or one a cell, as in cell_delays.
    The window gets the same checks as in cell_delays, x[k] must be
    below level / 2 at each release, and a ramp must last less than 1.5
    fifths of the ring period, so that phases out of cell order are caught.
    """
    t = np.asarray(t, dtype=float)
    t, current = _traces(t, current, "current")
    t, x = _traces(t, x, "x")
    t, phi = _traces(t, phi, "phi")
    vdd, levels, begin, end = _levels(vdd, level, begin, end)
    rises = _window(t, phi, vdd, begin, end)
    period = float(np.mean(np.concatenate([np.diff(found) for found in rises])))

    means = []
    for cell in range(CELLS):
        previous = (cell - 1) % CELLS
        level = levels[cell]
        releases = edges(t, phi[previous], vdd, "falling")
        ups = crossings(t, x[cell], level, "rising")
        charge = duration = 0.0
        ramps = 0
        for index in np.nonzero((releases >= begin) & (releases <= end))[0]:
            release = releases[index]
            following = releases[index + 1] if index + 1 < releases.size else np.inf
            up = ups[ups > release]
            if up.size == 0 or up[0] >= following:
                if following == np.inf and up.size == 0:
                    break       # the last release's ramp runs past the data
                raise DeadTimeError(
                    f"cell {cell}: phi[{previous}] falls at {release:.6g} s and x[{cell}] does "
                    f"not cross {level:.4g} V before phi[{previous}] falls again")
            if up[0] > end:
                break
            held = float(np.interp(release, t, x[cell]))
            if held >= level / 2:
                raise DeadTimeError(
                    f"cell {cell}: x[{cell}] is at {held:.4g} V when phi[{previous}] falls at "
                    f"{release:.6g} s, not held low: x and phi are not in cell order")
            # a ramp is near a fifth of the period; a release by the wrong phi adds steps
            if up[0] - release > 1.5 * period / CELLS:
                raise DeadTimeError(
                    f"cell {cell}: ramp from {release:.6g} s lasts {up[0] - release:.4g} s, over "
                    f"1.5 fifths of the period {period:.4g} s: x and phi are not in cell order")
            charge += _integral(t, current[cell], release, up[0])
            duration += up[0] - release
            ramps += 1
        if ramps == 0:
            raise DeadTimeError(f"cell {cell}: no whole ramp in {begin:.6g} to {end:.6g} s")
        mean = charge / duration
        if mean <= 0:
            raise DeadTimeError(
                f"cell {cell}: mean ramp current {mean:.4g} A is not positive; "
                f"the current is measured into x[{cell}]")
        means.append(mean)
    return tuple(means)


def fit_dead_time(currents, delays):
    """Fit each cell's delay = t_d + S / I by least squares in 1/I.

    currents[n] and delays[n] are the five per-cell mirror currents (A) and
    delays (s) at the bench's n-th input current; at least three are needed.
    """
    try:
        currents = np.asarray(currents, dtype=float)
        delays = np.asarray(delays, dtype=float)
    except (TypeError, ValueError):
        raise DeadTimeError("currents and delays must be sequences of numbers") from None
    for label, values in (("currents", currents), ("delays", delays)):
        if values.ndim != 2 or values.shape[1] != CELLS:
            raise DeadTimeError(
                f"{label} must hold one {CELLS}-cell row per input current, got shape "
                f"{values.shape}")
    if currents.shape != delays.shape:
        raise DeadTimeError(f"{currents.shape[0]} rows of currents but {delays.shape[0]} of delays")
    if currents.shape[0] < 3:
        raise DeadTimeError(f"the fit needs at least 3 currents, got {currents.shape[0]}")
    for label, values in (("current", currents), ("delay", delays)):
        if not np.all(np.isfinite(values)):
            raise DeadTimeError(f"a {label} is not finite: {values.tolist()}")
        if np.any(values <= 0):
            raise DeadTimeError(f"a {label} is not positive: {values.tolist()}")

    dead_time, charge, residual = [], [], []
    for cell in range(CELLS):
        current, delay = currents[:, cell], delays[:, cell]
        ordered = np.sort(current)
        if np.any(np.diff(ordered) <= 1e-9 * ordered[1:]):
            raise DeadTimeError(f"cell {cell}: repeated current in {current.tolist()}")
        inverse = 1.0 / current
        scale = inverse.mean()
        design = np.column_stack([inverse / scale, np.ones_like(inverse)])
        (slope, intercept), *_ = np.linalg.lstsq(design, delay, rcond=None)
        if not (np.isfinite(slope) and np.isfinite(intercept)):
            raise DeadTimeError(f"cell {cell}: fit did not give finite values")
        if intercept <= 0:
            raise DeadTimeError(f"cell {cell}: fitted dead time {intercept:.4g} s is not positive")
        fitted = slope / scale * inverse + intercept
        dead_time.append(float(intercept))
        charge.append(float(slope / scale))
        residual.append(float(np.max(np.abs(delay - fitted))))
    worst_cell = int(np.argmax(dead_time))
    return DeadTimeFit(dead_time=tuple(dead_time), charge=tuple(charge),
                       residual=tuple(residual), worst_cell=worst_cell,
                       worst=dead_time[worst_cell])
