# ----------------------------------------------------------------------------
# lc_settle.py    current channel output averaged over a chopping period
# ----------------------------------------------------------------------------

import numpy as np

from measure.chop_average import crossings, period_means
from measure.settle import segments
from measure.wrdata import DataError

# Whole periods averaged for a level's final value
FINAL_PERIODS = 2


# ----------------------------------------------------------------------------
# Chopping clock
# ----------------------------------------------------------------------------

def chop_edges(time, chop):
    """Rising edges of CHOP, at half of its swing."""
    swing = np.ptp(chop)
    if swing <= 0:
        raise DataError("CHOP never toggles")
    edges = crossings(time, chop, np.min(chop) + swing / 2)
    if len(edges) < 3:
        raise DataError("fewer than three rising CHOP edges")
    return edges


def chop_period(edges):
    """The chopping period, which must be steady to 1 %."""
    periods = np.diff(edges)
    period = float(np.median(periods))
    if np.ptp(periods) > 0.01 * period:
        raise DataError(f"CHOP periods range from {periods.min():.4g} to {periods.max():.4g} s")
    return period


# ----------------------------------------------------------------------------
# Averages
# ----------------------------------------------------------------------------

def sliding_mean(time, values, period):
    """Mean over the period that ends at each sample from time[0] + period on.

    Returns (times, means). The cumulative trapezoidal integral is
    interpolated at t - period, so unequal steps are weighted exactly.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time[-1] - time[0] <= period:
        raise DataError("the record is shorter than one chopping period")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    keep = time >= time[0] + period
    ends = time[keep]
    means = (area[keep] - np.interp(ends - period, time, area)) / period
    return ends, means


def averaged(time, out, chop):
    """CHOP's rising edges, its period, and OUT_I's sliding one-period mean
    as (edges, period, ends, means)."""
    edges = chop_edges(time, chop)
    period = chop_period(edges)
    ends, means = sliding_mean(time, out, period)
    return edges, period, ends, means


def final_mean(time, values, edges, end):
    """Mean over the last FINAL_PERIODS whole periods that end by end."""
    before = edges[edges <= end]
    if len(before) < FINAL_PERIODS + 1:
        raise DataError(f"fewer than {FINAL_PERIODS} whole periods before {end:.6g} s")
    window = before[-FINAL_PERIODS - 1:]
    return float(np.mean(period_means(time, values, window))), window


def settle_time(ends, means, edge, stop, final, band):
    """Time after edge at which the mean last lies outside final +- band,
    up to stop. A mean still outside at stop gives stop - edge, which is at
    least the record left after the edge."""
    if band <= 0:
        raise DataError("the band must be positive")
    inside = (ends > edge) & (ends <= stop)
    if not np.any(inside):
        raise DataError("no averaged point between the edge and its end")
    outside = np.abs(means[inside] - final) > band
    if not np.any(outside):
        return 0.0
    return float(ends[inside][np.nonzero(outside)[0][-1]] - edge)


def edges_of(time, *stimuli):
    """(edge time, end time) of every step of piecewise-flat stimuli; a
    step ends where the next begins, the last at the end of the record."""
    found = segments(*stimuli)
    starts = [time[start] for start, _, _ in found]
    stops = starts[1:] + [time[-1]]
    return list(zip(starts, stops))
