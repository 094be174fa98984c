# ----------------------------------------------------------------------------
# chop_average.py    means over whole chopping periods
# ----------------------------------------------------------------------------

import numpy as np

from measure.wrdata import DataError, columns


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, interpolated."""
    time, signal = _waveform(time, signal)
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def period_edges(start, stop, period):
    """Edges of the whole periods that follow start and end by stop."""
    if not period > 0:
        raise DataError("the chopping period must be positive")
    # A window of exactly N periods must not lose the last one to rounding
    count = int(np.floor((stop - start) / period + 1e-9))
    return start + period * np.arange(count + 1)


# ----------------------------------------------------------------------------
# Means
# ----------------------------------------------------------------------------

def integral(time, values, start, stop):
    """Trapezoidal integral from start to stop, interpolated at both ends."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2))


def period_means(time, values, edges):
    """Mean of values between every two consecutive edges."""
    time, values = _waveform(time, values)
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise DataError("fewer than two edges, so no whole period")
    if np.any(np.diff(edges) <= 0):
        raise DataError("edges are not increasing")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise DataError(f"edges {edges[0]:.6g} to {edges[-1]:.6g} s lie outside "
                        f"the data, {time[0]:.6g} to {time[-1]:.6g} s")
    return np.array([integral(time, values, first, last) / (last - first)
                     for first, last in zip(edges[:-1], edges[1:])])


def window_means(time, values, start, stop, period=None, edges=None):
    """Mean over each whole chopping period from start to stop.

    Periods are counted from start when the period is given, so start must
    fall on a CHOP edge. Given edges, only those from start to stop are used.
    """
    if (period is None) == (edges is None):
        raise DataError("give either the chopping period or the CHOP edges")
    if period is not None:
        edges = period_edges(start, stop, period)
    else:
        edges = np.asarray(edges, dtype=float)
        edges = edges[(edges >= start) & (edges <= stop)]
    return period_means(time, values, edges)


def worst_error(means, expected):
    """Return (error, index) of the mean furthest from expected."""
    errors = np.asarray(means, dtype=float) - expected
    if len(errors) == 0:
        raise DataError("no means to compare")
    index = int(np.argmax(np.abs(errors)))
    return float(errors[index]), index


def column_means(data, name, start, stop, period=None, edges=None):
    time, values = columns(data, "time", name)
    return window_means(time, values, start, stop, period, edges)


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise DataError("time and values differ in shape")
    if len(time) < 2:
        raise DataError("too few samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise DataError("waveform holds NaN or inf")
    if np.any(np.diff(time) < 0):
        raise DataError("time runs backwards")
    return time, values
