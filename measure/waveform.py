"""Time-domain measurements on sampled waveforms with uneven time steps."""

import numpy as np


class MeasureError(Exception):
    pass


def _check(time, values):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("time and values must be one-dimensional and of one length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not rise")
    return time, values


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (+1) or falling (-1), by linear interpolation."""
    time, values = _check(time, values)
    if direction not in (1, -1):
        raise MeasureError("direction is +1 or -1")
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = values[index], values[index + 1]
    share = (level - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


def window(time, values, start, stop):
    """The samples inside [start, stop] with the values at both ends interpolated."""
    time, values = _check(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the record {time[0]:g} to {time[-1]:g} s")
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inner], [np.interp(stop, time, values)]))
    return t, v


def integral(t, v):
    """Trapezoid rule."""
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def mean(time, values, start, stop):
    """Time average over [start, stop], by the trapezoid rule on the samples and the interpolated ends."""
    return integral(*window(time, values, start, stop)) / (stop - start)


def peak_to_peak(time, values, start, stop):
    time, values = _check(time, values)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the window")
    return float(np.max(values[inside]) - np.min(values[inside]))


def settle_time(time, values, start, window, final, tolerance):
    """First time after start from which the running mean over window stays within tolerance (a share) of final.

    The running mean at t is the average over [t - window, t]; the answer counts from start.
    """
    time, values = _check(time, values)
    if final == 0 or tolerance <= 0 or window <= 0:
        raise MeasureError("final, tolerance and window must be non-zero")
    if time[-1] - start < 2 * window:
        raise MeasureError("the record after start is shorter than two windows")
    grid = np.arange(start + window, time[-1], window / 50)
    cumulative = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) * np.diff(time) / 2)))
    area = np.interp(grid, time, cumulative) - np.interp(grid - window, time, cumulative)
    running = area / window
    outside = np.abs(running - final) > tolerance * abs(final)
    if outside[-1]:
        raise MeasureError("the running mean is outside the band at the end of the record")
    last = np.nonzero(outside)[0]
    settled = grid[last[-1] + 1] if len(last) else grid[0]
    return float(settled - start)


def bursts(starts, period):
    """Group pulse start times into bursts: pulses less than 1.5 periods apart belong to one burst.

    Returns a list of lists of start times.
    """
    starts = np.sort(np.asarray(starts, float))
    groups = []
    for start in starts:
        if groups and start - groups[-1][-1] < 1.5 * period:
            groups[-1].append(float(start))
        else:
            groups.append([float(start)])
    return groups
