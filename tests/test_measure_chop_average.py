# ----------------------------------------------------------------------------
# test_measure_chop_average.py    chopping-period means on synthetic waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import chop_average, wrdata
from measure.wrdata import DataError

PERIOD = 2e-6
EDGE = 100e-12
LEVEL = 0.35
SWING = 52e-3
FIRST = 3e-6
STOP = 17.7e-6
TOLERANCE = 1e-12


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def sampled(corners, seed=1):
    """Piecewise-linear waveform at its corners and at random nonuniform times."""
    corner_times, corner_values = (np.array(part) for part in zip(*corners))
    random = np.random.default_rng(seed).uniform(0, corner_times[-1], 3000)
    time = np.unique(np.concatenate((corner_times, random)))
    return time, np.interp(time, corner_times, corner_values)


def square(level=lambda t: LEVEL, count=10):
    """Chopped offset on a level. CHOP rises at FIRST + k PERIOD."""
    corners = [(0.0, level(0.0) + SWING)]
    for half in range(2 * count):
        edge = FIRST - PERIOD + half * PERIOD / 2
        before = SWING if half % 2 == 0 else -SWING
        corners += [(edge, level(edge) + before), (edge + EDGE, level(edge + EDGE) - before)]
    return sampled(corners + [(corners[-1][0] + PERIOD, corners[-1][1])])


def chop_line(count=10, vdd=1.2):
    corners = [(0.0, 0.0)]
    for half in range(2 * count):
        edge = FIRST - PERIOD + half * PERIOD / 2
        high = vdd if half % 2 == 0 else 0.0
        corners += [(edge, vdd - high), (edge + EDGE, high)]
    return sampled(corners + [(corners[-1][0] + PERIOD, corners[-1][1])], seed=2)


def triangle(count=10):
    corners = [(k * PERIOD / 2, LEVEL + (SWING if k % 2 else -SWING)) for k in range(2 * count + 1)]
    return sampled(corners)


# ----------------------------------------------------------------------------
# Means
# ----------------------------------------------------------------------------

def test_square_averages_to_its_level():
    time, out = square()
    means = chop_average.window_means(time, out, FIRST, STOP, period=PERIOD)
    assert len(means) == 7
    assert np.abs(means - LEVEL).max() < TOLERANCE


def test_triangle_averages_to_its_level_from_any_phase():
    # exactly seven periods, which rounding puts just under seven
    time, out = triangle()
    means = chop_average.window_means(time, out, 1.7e-6, 15.7e-6, period=PERIOD)
    assert len(means) == 7
    assert np.abs(means - LEVEL).max() < TOLERANCE


def test_negative_level_keeps_its_sign():
    time, out = square(level=lambda t: -LEVEL)
    means = chop_average.window_means(time, out, FIRST, STOP, period=PERIOD)
    assert np.abs(means + LEVEL).max() < TOLERANCE


def test_half_period_is_caught():
    time, out = square()
    means = chop_average.window_means(time, out, FIRST, STOP, period=PERIOD / 2)
    assert np.abs(means - LEVEL).min() > SWING / 2


def test_period_given_as_edges_from_chop():
    time, out = square()
    chop_time, chop = chop_line()
    edges = chop_average.crossings(chop_time, chop, 0.6)
    assert edges[1] - edges[0] == pytest.approx(PERIOD, rel=1e-9)
    assert edges[0] == pytest.approx(FIRST - PERIOD + EDGE / 2, rel=1e-9)
    means = chop_average.window_means(time, out, FIRST, STOP, edges=edges)
    assert len(means) == 7
    assert np.abs(means - LEVEL).max() < TOLERANCE


def test_swapped_edge_is_caught():
    # The level steps during the CHOP rising edge at 9 us, so each window
    # between rising edges holds one level. The window that ends with the step
    # takes half of its edge at the mean of both levels.
    step = FIRST + 3 * PERIOD + EDGE
    time, out = square(level=lambda t: LEVEL if t < step else LEVEL + 0.1)
    chop_time, chop = chop_line()
    rising = chop_average.crossings(chop_time, chop, 0.6)
    means = chop_average.window_means(time, out, FIRST, STOP, edges=rising + EDGE / 2)
    expected = [LEVEL, LEVEL, LEVEL + 0.05 * EDGE / PERIOD] + [LEVEL + 0.1] * 4
    assert np.abs(means - expected).max() < TOLERANCE

    falling = chop_average.crossings(chop_time, chop, 0.6, rising=False)
    means = chop_average.window_means(time, out, FIRST, STOP, edges=falling + EDGE / 2)
    straddling = np.minimum(np.abs(means - LEVEL), np.abs(means - LEVEL - 0.1))
    assert straddling.max() > 0.04


def test_means_from_wrdata(tmp_path):
    time, out = square()
    path = tmp_path / "out.txt"
    wrdata.write(path, {"time": time, "out": out})
    means = chop_average.column_means(wrdata.read(path), "out", FIRST, STOP, period=PERIOD)
    assert np.abs(means - LEVEL).max() < 1e-8


# ----------------------------------------------------------------------------
# Worst mean
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("means, error, index", [
    ([0.41, 0.34, 0.33], 0.06, 0),
    ([0.33, 0.34, 0.41], 0.06, 2),
    ([0.39, 0.30], -0.05, 1),
    ([0.30, 0.39], -0.05, 0),
])
def test_worst_in_both_orders(means, error, index):
    worst, where = chop_average.worst_error(means, 0.35)
    assert worst == pytest.approx(error)
    assert where == index


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError):
        wrdata.read(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("time out\n0 0.3\n1e-6 garbled\n")
    with pytest.raises(DataError):
        chop_average.column_means(wrdata.read(path), "out", 0, 1e-6, period=1e-6)


def test_missing_column_fails():
    time, out = square()
    with pytest.raises(DataError):
        chop_average.column_means({"time": time, "other": out}, "out", FIRST, STOP, period=PERIOD)


@pytest.mark.parametrize("change", ["nan", "backwards", "short"])
def test_broken_waveform_fails(change):
    time, out = square()
    if change == "nan":
        out[100] = np.nan
    elif change == "backwards":
        time[[100, 101]] = time[[101, 100]]
    else:
        time, out = time[:1], out[:1]
    with pytest.raises(DataError):
        chop_average.window_means(time, out, FIRST, STOP, period=PERIOD)


@pytest.mark.parametrize("start, stop, period, edges", [
    (FIRST, FIRST + 0.9 * PERIOD, PERIOD, None),
    (FIRST, STOP, 0.0, None),
    (FIRST, STOP, None, None),
    (FIRST, STOP, PERIOD, [FIRST, STOP]),
    (FIRST, 40e-6, PERIOD, None),
    (FIRST, STOP, None, [STOP, FIRST]),
])
def test_unusable_window_fails(start, stop, period, edges):
    time, out = square()
    with pytest.raises(DataError):
        chop_average.window_means(time, out, start, stop, period, edges)
