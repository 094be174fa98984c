# ----------------------------------------------------------------------------
# lc_ripple.py    current channel ripple over the last chopping periods
# ----------------------------------------------------------------------------

import numpy as np

from measure.lc_settle import chop_edges, final_mean
from measure.wrdata import columns, run


def measure(data):
    time, out, chop = columns(data, "time", "out", "chop")
    mean, window = final_mean(time, out, chop_edges(time, chop), time[-1])
    inside = (time >= window[0]) & (time <= window[-1])
    return [
        ("read_from_us", window[0] * 1e6),
        ("read_to_us", window[-1] * 1e6),
        ("mean_v", mean),
        ("ripple_mv", float(np.ptp(out[inside])) * 1e3),
    ]


def main(argv=None):
    return run("lc_ripple", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
