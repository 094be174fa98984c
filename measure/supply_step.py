# ----------------------------------------------------------------------------
# supply_step.py    output excursion and recovery after supply steps
# ----------------------------------------------------------------------------

import numpy as np

from measure.settle import segments, settling_time
from measure.wrdata import DataError, columns, run

BAND = 1e-3


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def edge(time, out, first, last):
    """Return (excursion, recovery, note) of OUT from first to last."""
    window = slice(first, last + 1)
    excursion = np.abs(out[window] - out[last]).max()
    seconds, recovered = settling_time(time[window], out[window], BAND)
    if not recovered:
        return excursion, seconds, f"not back within {BAND * 1e3:g} mV before the end"

    # A slow tail can reach the band of its own end value early while that
    # end value is still moving, so the last tenth of the dwell must hold
    # within a tenth of the band
    tail = time[window] >= time[first] + 0.9 * (time[last] - time[first])
    if np.abs(out[window][tail] - out[last]).max() > BAND / 10:
        return excursion, time[last] - time[first], "still moving at the end"
    return excursion, seconds, None


def supply_step(time, out, vdd):
    if np.any(np.diff(time) < 0):
        raise DataError("time runs backwards")

    found = segments(vdd)
    directions = ["up" if step[0] > 0 else "down" for _, _, step in found]
    if sorted(directions) != ["down", "up"]:
        raise DataError(f"expected one down and one up edge of VDD, "
                        f"found {', '.join(directions)}")

    figures = []
    notes = []
    results = {}
    for direction, (first, last, _) in zip(directions, found):
        excursion, seconds, note = edge(time, out, first, last)
        results[direction] = (excursion, seconds, time[first])
        figures += [
            (f"{direction}_mv", excursion * 1e3),
            (f"{direction}_recover_us", seconds * 1e6),
            (f"{direction}_edge_us", time[first] * 1e6),
            (f"{direction}_end_us", time[last] * 1e6),
        ]
        # An edge that has not settled prints its whole dwell as its
        # recovery, and a note
        if note:
            notes.append((f"{direction}_note", f"OUT {note} of its dwell"))

    # recover_us is the worse recovery of the two edges, which need not be
    # the edge of step_mv
    worst = max(results, key=lambda direction: results[direction][0])
    excursion, _, edge_time = results[worst]
    recovery = max(seconds for _, seconds, _ in results.values())
    return figures + [
        ("step_mv", excursion * 1e3),
        ("step_edge_us", edge_time * 1e6),
        ("recover_us", recovery * 1e6),
    ] + notes


def measure(data):
    time, out, vdd = columns(data, "time", "out", "vdd")
    return supply_step(time, out, vdd)


def main(argv=None):
    return run("supply_step", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
