# ---------------------------------------------------------------------------
# measure.py  waveform measurements for the qpll benches
# ---------------------------------------------------------------------------
"""Edge, frequency and phase measurements on ngspice waveforms."""

import warnings
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall", "both")
SENSES = ("max", "min")


# ---------------------------------------------------------------------------
# input checks
# ---------------------------------------------------------------------------

def _samples(name, values, minimum=1):
    """Return values as a finite 1-D float array of at least `minimum` entries."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: needs at least {minimum} entries, got {array.size}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name}: non-finite value {array[bad[0]]} at index {bad[0]}")
    return array


def _increasing(name, values, minimum=1):
    """Return values as a strictly increasing finite array."""
    array = _samples(name, values, minimum)
    step = np.diff(array)
    bad = np.flatnonzero(step <= 0)
    if bad.size:
        index = bad[0] + 1
        raise ValueError(f"{name}: not strictly increasing at index {index} "
                         f"({array[index - 1]!r} then {array[index]!r})")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(number):
        raise ValueError(f"{name}: non-finite value {number}")
    return number


def _pair(time, value):
    time = _increasing("time", time, minimum=2)
    value = _samples("value", value, minimum=2)
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples but value has {value.size}")
    return time, value


# ---------------------------------------------------------------------------
# waveform file
# ---------------------------------------------------------------------------

def read_wrdata(path, drop_repeated_times=False):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to array, the scale under "time". wrdata
    prints nine significant digits, so two time points less than a
    femtosecond apart in a long run print alike; drop_repeated_times keeps
    the first of such rows instead of failing.
    """
    path = Path(path)
    with path.open() as stream:
        header = stream.readline()
    names = header.split()
    if not names:
        raise ValueError(f"{path}: empty file or blank header line")
    if names[0] != "time":
        raise ValueError(f"{path}: first column is {names[0]!r}, not 'time' "
                         "(write it with wr_singlescale and wr_vecnames set)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector names in header ({header.strip()})")

    # loadtxt reports the row and column of a garbled entry
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", UserWarning)
        try:
            table = np.loadtxt(path, skiprows=1, comments=None, ndmin=2, dtype=float)
        except ValueError as error:
            raise ValueError(f"{path}: garbled data ({error})") from None
    if table.size == 0:
        raise ValueError(f"{path}: header but no data rows")
    if table.shape[1] != len(names):
        raise ValueError(f"{path}: {table.shape[1]} columns of data "
                         f"but {len(names)} names in the header")

    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise ValueError(f"{path}: non-finite {names[column]} in data row {row + 1}")
    if drop_repeated_times:
        table = table[np.concatenate([[True], np.diff(table[:, 0]) != 0])]
    _increasing(f"{path}: time", table[:, 0])
    return {name: table[:, column].copy() for column, name in enumerate(names)}


# ---------------------------------------------------------------------------
# edges and frequency
# ---------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, interpolated linearly between samples.

    A run of samples lying exactly on the level gives one crossing, at the
    middle of the run, and only when the signal passes to the other side.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    time, value = _pair(time, value)
    offset = value - _number("level", level)
    side = np.sign(offset)

    off_level = np.flatnonzero(side != 0)
    before, after = off_level[:-1], off_level[1:]
    change = side[before] != side[after]
    before, after = before[change], after[change]

    result = np.empty(before.size)
    adjacent = after == before + 1
    b, a = before[adjacent], after[adjacent]
    result[adjacent] = time[b] + (time[a] - time[b]) * offset[b] / (offset[b] - offset[a])
    b, a = before[~adjacent], after[~adjacent]
    result[~adjacent] = 0.5 * (time[b + 1] + time[a - 1])

    if edge == "rise":
        return result[side[after] > 0]
    if edge == "fall":
        return result[side[after] < 0]
    return result


def frequency(edge_times):
    """Mean frequency of a train of like edges."""
    edges = _increasing("edge_times", edge_times, minimum=2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def periods(edge_times):
    """Intervals between successive like edges."""
    return np.diff(_increasing("edge_times", edge_times, minimum=2))


def cycles_between(fast_edges, slow_edges):
    """Count fast edges in each interval [slow[k], slow[k+1])."""
    fast = _increasing("fast_edges", fast_edges)
    slow = _increasing("slow_edges", slow_edges, minimum=2)
    return np.diff(np.searchsorted(fast, slow, side="left")).astype(int)


# ---------------------------------------------------------------------------
# phase
# ---------------------------------------------------------------------------

def _nearest_offsets(reference, feedback, period):
    if feedback.size == 1:
        offsets = feedback[0] - reference
    else:
        after = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1)
        late = feedback[after] - reference
        early = feedback[after - 1] - reference
        offsets = np.where(np.abs(early) <= np.abs(late), early, late)
    far = np.flatnonzero(np.abs(offsets) > period / 2)
    if far.size:
        index = far[0]
        raise ValueError(f"no feedback edge within half a reference period "
                         f"({period / 2:.4g} s) of reference edge at {reference[index]:.6g} s")
    return offsets


def phase_error(reference_edges, feedback_edges):
    """Feedback minus reference edge time for each reference edge.

    Positive means the feedback clock is late.
    """
    reference = _increasing("reference_edges", reference_edges, minimum=2)
    feedback = _increasing("feedback_edges", feedback_edges)
    period = (reference[-1] - reference[0]) / (reference.size - 1)
    return _nearest_offsets(reference, feedback, period)


def lock_error(reference_edges, feedback_edges, last=20):
    """Largest |phase error| over the last `last` reference edges."""
    if isinstance(last, bool) or not isinstance(last, (int, np.integer)) or last < 1:
        raise ValueError(f"last must be a positive integer, got {last!r}")
    reference = _increasing("reference_edges", reference_edges, minimum=max(last, 2))
    feedback = _increasing("feedback_edges", feedback_edges)
    period = (reference[-1] - reference[0]) / (reference.size - 1)
    return float(np.max(np.abs(_nearest_offsets(reference[-last:], feedback, period))))


# ---------------------------------------------------------------------------
# fits and selection
# ---------------------------------------------------------------------------

def linear_fit(x, y):
    """Least-squares line through (x, y), returned as (slope, intercept)."""
    x = _samples("x", x, minimum=2)
    y = _samples("y", y, minimum=2)
    if x.size != y.size:
        raise ValueError(f"x has {x.size} entries but y has {y.size}")
    dx = x - x.mean()
    spread = np.sum(dx * dx)
    if spread == 0:
        raise ValueError("linear_fit needs at least two distinct x values")
    slope = np.sum(dx * (y - y.mean())) / spread
    return float(slope), float(y.mean() - slope * x.mean())


def secant(x0, y0, x1, y1, target):
    """x where the line through (x0, y0) and (x1, y1) reaches target."""
    x0, y0, x1, y1, target = (_number(name, value) for name, value in
                              zip(("x0", "y0", "x1", "y1", "target"), (x0, y0, x1, y1, target)))
    if y0 == y1:
        raise ValueError(f"secant needs two different y values, both are {y0}")
    return x0 + (target - y0) * (x1 - x0) / (y1 - y0)


def worst(values, sense="max", key=None):
    """(index, value) of the entry with the largest or smallest key(value).

    The first of equal entries wins, and the value is returned unchanged.
    """
    if sense not in SENSES:
        raise ValueError(f"sense must be one of {SENSES}, got {sense!r}")
    array = _samples("values", values)
    scores = array if key is None else _samples("key(values)", [key(v) for v in array])
    index = int(np.argmax(scores) if sense == "max" else np.argmin(scores))
    return index, float(array[index])


def settled_value(time, value, start):
    """Time-weighted mean of value from start to the end of the record."""
    time, value = _pair(time, value)
    start = _number("start", start)
    if start >= time[-1]:
        raise ValueError(f"start {start:.6g} s is not before the end of the record {time[-1]:.6g} s")

    # weight by time so that the solver's dense steps near edges do not bias the mean
    start = max(start, time[0])
    inside = time > start
    t = np.concatenate(([start], time[inside]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside]))
    area = np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t))
    return float(area / (t[-1] - t[0]))
