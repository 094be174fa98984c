# ----------------------------------------------------------------------------
# lc_startup.py    current channel start-up time after a supply ramp
# ----------------------------------------------------------------------------

import numpy as np

from measure.lc_settle import averaged, final_mean, settle_time
from measure.wrdata import DataError, columns, constant, run

# Reference current band and the span of its final value
BIAS_BAND = 0.01
BIAS_FINAL_S = 4e-6


def bias_time(time, reference):
    """Last time at which the reference lies outside 1 % of its final value."""
    last = time >= time[-1] - BIAS_FINAL_S
    final = float(np.mean(reference[last]))
    if final <= 0:
        raise DataError("the reference current is not positive at the end")
    outside = np.abs(reference - final) > BIAS_BAND * final
    if outside[-1]:
        raise DataError("the reference current still moves at the end")
    return float(time[np.nonzero(outside)[0][-1]]) if np.any(outside) else 0.0, final


def startup_time(time, out, reference, chop, band):
    edges, period, ends, means = averaged(time, out, chop)
    final, window = final_mean(time, out, edges, time[-1])
    settled = settle_time(ends, means, time[0], time[-1], final, band)
    if settled >= time[-1] - time[0] - period:
        raise DataError("OUT_I still moves at the end of the record")
    bias, current = bias_time(time, reference)
    return max(settled, bias), settled, bias, current, window[0]


def measure(data):
    time, out, reference, chop, band = columns(data, "time", "out", "ref", "chop", "band")
    total, settled, bias, current, final_from = startup_time(time, out, reference, chop,
                                                             constant(band, "band"))
    return [
        ("final_from_us", final_from * 1e6),
        ("bias_us", bias * 1e6),
        ("out_us", settled * 1e6),
        ("iref_final_ua", current * 1e6),
        ("startup_us", total * 1e6),
    ]


def main(argv=None):
    return run("lc_startup", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
