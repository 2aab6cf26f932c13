"""Reading ngspice wrdata files and echoed figures, and finding level crossings."""

import math
import re

import numpy as np

from gorcdc import MeasurementError


class WaveformError(MeasurementError):
    pass


def echoed(log, name):
    """The value of the one `name = value` line that a deck echoed into its log."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise WaveformError(f"the deck printed {len(found)} values of {name}, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise WaveformError(f"{name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise WaveformError(f"{name} = {found[0]} is not finite")
    return value


def read_wrdata(path, names=None, scale="time"):
    """Read a file written by ngspice `wrdata` with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to a float array, with the scale first
    ("time", or "v-sweep" for a DC sweep).
    Leading lines that start with "#" are skipped. When names is given, only
    "time" and those vectors are returned, and each must be present.
    """
    try:
        with open(path, "r", encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot be read ({error})") from None

    lines = text.split("\n")
    position = 0
    while position < len(lines) and lines[position].startswith("#"):
        position += 1
    body = lines[position:]

    # header
    if not body or not body[0].strip():
        raise WaveformError(f"{path}: empty file, no header line")
    header = body[0].split()
    if header[0] != scale:
        raise WaveformError(f"{path}: first vector is {header[0]!r}, expected {scale!r}")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}: repeated vector name in header")

    # ngspice ends every row with a newline, so a missing one means a cut file
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line has no newline, file is truncated")
    rows = body[1:]
    while rows and not rows[-1].strip():
        rows.pop()
    if not rows:
        raise WaveformError(f"{path}: header only, no data rows")

    # rows
    width = len(header)
    values = np.empty((len(rows), width))
    first_row = position + 2
    for index, line in enumerate(rows):
        fields = line.split()
        number = first_row + index
        if not fields:
            raise WaveformError(f"{path}:{number}: blank line inside the data")
        if len(fields) != width:
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields, header has {width}")
        try:
            values[index] = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not np.all(np.isfinite(values[index])):
            raise WaveformError(f"{path}:{number}: non-finite value in {line.strip()!r}")

    # wrdata prints 9 digits unless the bench sets numdgt, so two close
    # points late in a long transient can print alike and are rejected here
    steps = np.diff(values[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + first_row + 1
        raise WaveformError(f"{path}:{bad}: {scale} is not strictly increasing")

    waves = {name: values[:, column] for column, name in enumerate(header)}
    if names is None:
        return waves
    if isinstance(names, str):
        names = [names]
    missing = [name for name in names if name not in waves]
    if missing:
        raise WaveformError(
            f"{path}: missing vector(s) {', '.join(missing)}; "
            f"file has {', '.join(header)}")
    selected = {scale: waves[scale]}
    for name in names:
        selected[name] = waves[name]
    return selected


def check_trace(t, y):
    """Return t and y as float arrays after checking that they form one waveform."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.shape != t.shape:
        raise WaveformError(f"time has shape {t.shape}, values have {y.shape}")
    if t.size < 2:
        raise WaveformError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise WaveformError("waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time is not strictly increasing")
    return t, y


def crossings(t, y, level, edge="rising", start=None):
    """Times at which y crosses level, linearly interpolated.

    A rising crossing runs from below the level to at or above it, and a
    falling one from above to at or below, so a sample lying on the level is
    counted once. Crossings before start are dropped.
    """
    t, y = check_trace(t, y)
    if not np.isfinite(level):
        raise WaveformError("crossing level is not finite")
    before, after = y[:-1], y[1:]
    if edge == "rising":
        found = (before < level) & (after >= level)
    elif edge == "falling":
        found = (before > level) & (after <= level)
    else:
        raise WaveformError(f"edge must be 'rising' or 'falling', not {edge!r}")
    index = np.nonzero(found)[0]
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    if start is not None:
        times = times[times >= start]
    return times


def edges(t, y, vdd, edge="rising", start=None):
    """Logic edges of a rail-to-rail signal, each timed at its vdd/2 crossing.

    An edge counts once the signal has gone from below 0.25 vdd to above
    0.75 vdd (or back), so a dip through vdd/2 on a slow edge, as when the
    signal's load kicks back, gives one edge and not three. The time is that
    of the last vdd/2 crossing before the far level is reached.
    """
    t, y = check_trace(t, y)
    if not (np.isfinite(vdd) and vdd > 0):
        raise WaveformError(f"vdd must be positive and finite, got {vdd}")
    if edge not in ("rising", "falling"):
        raise WaveformError(f"edge must be 'rising' or 'falling', not {edge!r}")
    near, far = (0.25 * vdd, 0.75 * vdd) if edge == "rising" else (0.75 * vdd, 0.25 * vdd)
    middle = crossings(t, y, vdd / 2, edge)
    arrivals = crossings(t, y, far, edge)
    returns = crossings(t, y, near, "falling" if edge == "rising" else "rising")
    # an edge is armed by the last return to the near side, and fires on arrival at the far one
    armed = t[0] if (y[0] < near if edge == "rising" else y[0] > near) else None
    reached = -np.inf
    times = []
    for arrival in arrivals:
        back = returns[(returns > reached) & (returns < arrival)]
        if back.size:
            armed = back[-1]
        if armed is None:
            continue
        crossing = middle[(middle > armed) & (middle <= arrival)]
        if crossing.size:
            times.append(crossing[-1])
        armed, reached = None, arrival
    times = np.array(times)
    if start is not None:
        times = times[times >= start]
    return times


def value_at(t, y, times):
    """y linearly interpolated at the given times, which must lie inside t."""
    t, y = check_trace(t, y)
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise WaveformError("sample times are not finite")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise WaveformError(
            f"sample times {times.min():.6g} to {times.max():.6g} s fall outside "
            f"the waveform ({t[0]:.6g} to {t[-1]:.6g} s)")
    return np.interp(times, t, y)


def check_reaches(t, t_stop):
    """Raise WaveformError unless the waveform's last time reaches t_stop.

    A run cut short (a crash, a time-step failure, a file cut in copying) must
    never give numbers, so every measurement that reads up to a time checks
    here first. A relative slack of 1e-6 of t_stop allows for printed digits.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size == 0:
        raise WaveformError(f"time has shape {t.shape}, expected a non-empty flat array")
    if not np.all(np.isfinite(t)):
        raise WaveformError("time holds non-finite values")
    try:
        t_stop = float(t_stop)
    except (TypeError, ValueError):
        raise WaveformError(f"stop time must be a number, got {t_stop!r}") from None
    if not np.isfinite(t_stop):
        raise WaveformError(f"stop time must be finite, got {t_stop}")
    if t[-1] < t_stop - 1e-6 * abs(t_stop):
        raise WaveformError(
            f"waveform ends at {t[-1]:.6g} s, before {t_stop:.6g} s: the run is "
            f"truncated or stalled")


def window_edges(t, y, vdd, begin, end, edge="rising", drift=0.002, min_edges=4):
    """Edges of y (as edges() finds them) with begin <= time <= end, checked for steady toggling.

    Raises WaveformError when the waveform does not reach end, when fewer than
    min_edges edges lie in the window, when the mean period of the second half
    of the window's periods differs from that of the first half by more than
    drift (relative), as when the window starts before the ring has settled,
    or when the last edge lies more than 1.5 mean periods before end, so the
    signal stopped toggling inside the window.
    """
    t, y = check_trace(t, y)
    try:
        begin, end, drift = float(begin), float(end), float(drift)
    except (TypeError, ValueError):
        raise WaveformError("begin, end and drift must be numbers") from None
    if not (np.isfinite(begin) and np.isfinite(end) and begin < end):
        raise WaveformError(f"window {begin:.6g} to {end:.6g} s is empty or not finite")
    if not (np.isfinite(drift) and drift >= 0):
        raise WaveformError(f"drift must be a finite, non-negative fraction, got {drift}")
    if isinstance(min_edges, bool) or not isinstance(min_edges, (int, np.integer)) or min_edges < 3:
        raise WaveformError(f"min_edges must be an integer of at least 3, got {min_edges!r}")
    check_reaches(t, end)
    found = edges(t, y, vdd, edge, start=begin)
    found = found[found <= end]
    if found.size < min_edges:
        raise WaveformError(
            f"{found.size} {edge} edges in {begin:.6g} to {end:.6g} s, need {min_edges}")
    periods = np.diff(found)
    half = periods.size // 2
    first, second = periods[:half].mean(), periods[periods.size - half:].mean()
    change = second / first - 1
    if abs(change) > drift:
        raise WaveformError(
            f"the period drifts by {100 * change:+.3f}% inside {begin:.6g} to {end:.6g} s "
            f"(first half {first:.6g} s, second half {second:.6g} s), more than "
            f"{100 * drift:.3g}%: the window starts before the ring settles")
    period = periods.mean()
    gap = end - found[-1]
    if gap > 1.5 * period:
        raise WaveformError(
            f"last {edge} edge at {found[-1]:.6g} s lies {gap / period:.2f} mean periods "
            f"before the window end {end:.6g} s: the signal stopped toggling")
    return found
