"""Edge, count, offset, jitter and power measurements on ngspice waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


# WAVEFORM INPUT

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with the vectors in `names`, one time column each."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns of data, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


# EDGES

def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    time, value = _check(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def count_between(edges, start, stop):
    """Edges in [start, stop)."""
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def offsets(reference, feedback):
    """For each reference edge, the nearest feedback edge less the reference edge."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to compare")
    index = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1) if feedback.size > 1 \
        else np.zeros(reference.size, dtype=int)
    before = feedback[index - 1] if feedback.size > 1 else feedback[index]
    after = feedback[index]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    return nearest - reference


# LOCK

def lock_window(reference, feedback, output, ratio, cycles=16, stop=None):
    """First and last reference edge of the lock window and the worst offset in it.

    The window runs from the reference edge `cycles` periods before the last one before `stop` up
    to that last one, and must hold exactly cycles*ratio output edges; otherwise the loop is not
    locked and MeasureError is raised.
    """
    reference = np.asarray(reference, dtype=float)
    if stop is not None:
        reference = reference[reference <= stop]
    if reference.size < cycles + 1:
        raise MeasureError(f"need {cycles + 1} reference edges, have {reference.size}")
    window = reference[-(cycles + 1):]
    found = count_between(output, window[0], window[-1])
    if found != cycles * ratio:
        raise MeasureError(f"{found} output edges in {cycles} reference cycles, expected {cycles * ratio}")
    found = count_between(feedback, window[0], window[-1])
    if found != cycles:
        raise MeasureError(f"{found} feedback edges in {cycles} reference cycles, expected {cycles}")
    return float(window[0]), float(window[-1]), float(np.max(np.abs(offsets(window[1:], feedback))))


def lock_error(reference, feedback, output, ratio, cycles=16, stop=None):
    """Worst reference-to-feedback offset over the last `cycles` reference periods before `stop`."""
    return lock_window(reference, feedback, output, ratio, cycles, stop)[2]


def locked_power(time, voltage, current, reference, feedback, output, ratio, limit, cycles=16):
    """Mean power over the lock window, taken only when the window passes the lock check with its
    worst offset within `limit`."""
    start, stop, worst = lock_window(reference, feedback, output, ratio, cycles)
    if not worst <= limit:
        raise MeasureError(f"worst offset {worst * 1e12:.1f} ps is over the lock limit of {limit * 1e12:.0f} ps")
    return average_power(time, voltage, current, start, stop)


# JITTER

def tie(edges, period):
    """Time interval error of edges against an ideal clock of `period`, mean removed."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("need two or more edges")
    if not period > 0:
        raise MeasureError("period must be positive")
    count = np.round((edges - edges[0]) / period)
    if np.any(np.diff(count) != 1):
        raise MeasureError("edges skip or repeat a period of the ideal clock")
    error = edges - edges[0] - count * period
    return error - error.mean()


def tie_detrended(edges, period):
    """Time interval error against an ideal clock of `period` with its mean and straight line removed,
    so a small offset of the clock's frequency from the ideal one drops out."""
    error = tie(edges, period)
    if error.size < 3:
        raise MeasureError("need three or more edges to remove a straight line")
    cycle = np.arange(error.size)
    slope, intercept = np.polyfit(cycle, error, 1)
    return error - (slope * cycle + intercept)


def edge_differences(edges, twin, start, stop=None, count=None):
    """Each edge of `twin` from `start` on, the first `count` of them or those before `stop`, taken
    from the nearest edge of `edges`.

    An edge of `twin` without an edge of `edges` within a quarter of its period raises MeasureError,
    as does a window with too few edges.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    twin = np.sort(np.asarray(twin, dtype=float))
    if (stop is None) == (count is None):
        raise MeasureError("give exactly one of stop and count")
    if twin.size < 2 or edges.size < 2:
        raise MeasureError("need two or more edges in both runs")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(twin))):
        raise MeasureError("non-finite edge")
    chosen = twin[twin >= start]
    chosen = chosen[chosen < stop] if stop is not None else chosen[:count]
    if chosen.size < 2 or (count is not None and chosen.size < count):
        raise MeasureError(f"{chosen.size} twin edges in the window")
    period = float(np.median(np.diff(twin)))
    index = np.clip(np.searchsorted(edges, chosen), 1, edges.size - 1)
    before, after = edges[index - 1], edges[index]
    nearest = np.where(np.abs(before - chosen) <= np.abs(after - chosen), before, after)
    difference = nearest - chosen
    if np.any(np.abs(difference) > period / 4):
        raise MeasureError(f"an edge has no partner within a quarter period, worst {np.max(np.abs(difference)):.3g} s")
    return difference


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(values.max() - values.min())


# POWER

def average_power(time, voltage, current, start, stop):
    """Mean of voltage*current over [start, stop], current positive into the circuit."""
    time, voltage = _check(time, voltage)
    _, current = _check(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start}..{stop} outside the data {time[0]}..{time[-1]}")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    power = np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(power, grid) / (stop - start))


def frequency(edges):
    """Mean frequency from first to last edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("need two or more edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def wrap(value, period):
    """Value folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2

