# ----------------------------------------------------------------------------
# lc_transfer.py    current channel transfer error over its levels
# ----------------------------------------------------------------------------

import numpy as np

from measure.chop_average import period_means
from measure.lc_settle import FINAL_PERIODS, chop_edges, edges_of
from measure.wrdata import DataError, columns, constant, run

GAIN = 25


def levels(time, *stimuli):
    """(start, end) of every flat level of the stimuli, the first level
    included."""
    steps = edges_of(time, *stimuli)
    return [(time[0], steps[0][0])] + steps


def running_gain(time, out, vd, windows):
    """Open-loop gain from the means over the first and last read windows."""
    means = [(np.mean(period_means(time, out, window)), np.mean(period_means(time, vd, window)))
             for window in (windows[0], windows[-1])]
    (out_first, vd_first), (out_last, vd_last) = means
    if vd_last == vd_first:
        raise DataError("the averaged input difference does not move")
    return 20 * np.log10(abs((out_last - out_first) / (vd_last - vd_first)))


def transfer(time, out, expect, chop, errmax, vd=None, common_mode=None):
    if errmax <= 0:
        raise DataError("errmax must be positive")
    edges = chop_edges(time, chop)

    figures = []
    worst = None
    ripple = 0.0
    windows = []
    stimuli = (expect,) if common_mode is None else (expect, common_mode)
    for number, (start, end) in enumerate(levels(time, *stimuli), start=1):
        # last whole periods of the level
        window = edges[(edges > start) & (edges <= end)][-FINAL_PERIODS - 1:]
        if len(window) < FINAL_PERIODS + 1:
            raise DataError(f"level {number} holds fewer than {FINAL_PERIODS} whole periods")
        windows.append(window)
        mean_out = float(np.mean(period_means(time, out, window)))
        mean_expect = float(np.mean(period_means(time, expect, window)))
        error = (mean_out - mean_expect) / GAIN
        figures += [(f"error_{number}_uv", error * 1e6),
                    (f"read_{number}_us", window[0] * 1e6)]

        inside = (time >= window[0]) & (time <= window[-1])
        ripple = max(ripple, float(np.ptp(out[inside])))
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, mean_expect)

    error, expect_at = worst
    error_uv = abs(error) * 1e6
    if vd is not None:
        figures.append(("aol_running_db", running_gain(time, out, vd, windows)))
    return figures + [
        ("read_periods", FINAL_PERIODS),
        ("error_uv", error_uv),
        ("worst_out_v", expect_at),
        ("ripple_mv", ripple * 1e3),
        ("within", 1 if error_uv <= 1e6 * errmax else 0),
    ]


def measure(data):
    time, out, expect, chop, errmax = columns(data, "time", "out", "expect", "chop", "errmax")
    vd = columns(data, "vd")[0] if "vd" in data else None
    common_mode = columns(data, "cm")[0] if "cm" in data else None
    return transfer(time, out, expect, chop, constant(errmax, "errmax"), vd, common_mode)


def main(argv=None):
    return run("lc_transfer", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
