# ----------------------------------------------------------------------------
# lc_cm_step.py    current channel excursion after common-mode steps
# ----------------------------------------------------------------------------

import numpy as np

from measure.lc_settle import averaged, edges_of, final_mean
from measure.wrdata import DataError, columns, run


def excursion(time, out, common_mode, chop):
    edges, _, ends, means = averaged(time, out, chop)
    steps = edges_of(time, common_mode)
    first = steps[0][0]
    before, window = final_mean(time, out, edges, first)
    after = ends > first
    if not np.any(after):
        raise DataError("no averaged point after the first step")
    index = int(np.argmax(np.abs(means[after] - before)))
    return [
        ("steps", len(steps)),
        ("first_step_us", first * 1e6),
        ("before_v", before),
        ("read_from_us", window[0] * 1e6),
        ("worst_at_us", ends[after][index] * 1e6),
        ("excursion_mv", abs(means[after][index] - before) * 1e3),
    ]


def measure(data):
    time, out, common_mode, chop = columns(data, "time", "out", "cm", "chop")
    return excursion(time, out, common_mode, chop)


def main(argv=None):
    return run("lc_cm_step", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
