# ----------------------------------------------------------------------------
# settle.py    settling time of every edge of a step train
# ----------------------------------------------------------------------------

import numpy as np

from measure.wrdata import DataError, columns, constant, run

# Source samples closer than this fraction of their span count as one level
FLAT_TOLERANCE = 1e-6


# ----------------------------------------------------------------------------
# Edges and segments
# ----------------------------------------------------------------------------

def segments(*sources):
    """Return (first, last, step) for the segment after every edge of the sources."""
    sources = np.array(sources, dtype=float)
    if sources.shape[1] < 2:
        raise DataError("too few samples")
    tolerance = FLAT_TOLERANCE * max(np.ptp(sources, axis=1).max(), 1e-30)
    flat = np.all(np.abs(np.diff(sources, axis=1)) <= tolerance, axis=0)
    if not flat[-1]:
        raise DataError("sources still moving at the end of the data")

    # Levels are runs of flat samples, listed as (first, last) index
    levels = []
    for index in np.nonzero(flat)[0]:
        if levels and levels[-1][1] == index:
            levels[-1][1] = index + 1
        else:
            levels.append([index, index + 1])

    found = []
    ends = []
    previous = levels[0]
    for level in levels[1:]:
        before = sources[:, previous[1]]
        step = sources[:, level[0]] - before
        size = np.abs(step).max()
        if size <= tolerance:
            previous = [previous[0], level[1]]
            continue

        # Start at the last sample still within a tenth of the step
        start = previous[1]
        while np.abs(sources[:, start + 1] - before).max() <= size / 10:
            start += 1
        # The segment before this edge ends on its last flat sample
        if found:
            ends.append(previous[1])
        found.append((start, step))
        previous = level
    if not found:
        raise DataError("no edge in the sources")

    ends.append(sources.shape[1] - 1)
    return [(start, end, step) for (start, step), end in zip(found, ends)]


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settling_time(time, out, band):
    """Return (seconds, settled) for one segment that starts at its edge."""
    error = np.abs(out - out[-1]) - band
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        raise DataError("out never leaves the band, so it did not follow the step")
    last = outside[-1]
    span = time[-1] - time[0]
    if time[last] >= time[0] + 0.9 * span:
        return span, False

    # Band crossing between the last sample outside and the next one
    fraction = error[last] / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return crossing - time[0], True


def settle(time, out, stim, band):
    if band <= 0:
        raise DataError("band must be positive")
    if np.any(np.diff(time) < 0):
        raise DataError("time runs backwards")

    figures = []
    notes = []
    worst = 0.0
    for number, (first, last, step) in enumerate(segments(stim), start=1):
        window = slice(first, last + 1)
        seconds, settled = settling_time(time[window], out[window], band)
        direction = "rise" if step[0] > 0 else "fall"
        figures.append((f"settle_{number}_{direction}_us", seconds * 1e6))
        if not settled:
            notes.append(("settle_note", f"{number} did not settle in its segment"))
        worst = max(worst, seconds)
    return figures + [("settle_us", worst * 1e6)] + notes


def measure(data):
    time, out, stim, band = columns(data, "time", "out", "stim", "band")
    return settle(time, out, stim, constant(band, "band"))


def main(argv=None):
    return run("settle", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
