# ----------------------------------------------------------------------------
# lc_clock_stop.py    current channel after CLK stops
# ----------------------------------------------------------------------------

import numpy as np

from measure.wrdata import DataError, columns, constant, run

GAIN = 25
ERROR_WINDOW_S = 2e-6
SWING_WINDOW_S = 2e-6

# lines high and low once the choppers are straight and the ripple loop held
HIGH = ("s1", "s2", "s3", "rh")
LOW = ("x1", "x2", "x3")


def held_from(time, lines, supply, stop):
    """First time after stop from which every high line stays above 90 %
    and every low line below 10 % of the supply to the end."""
    good = np.ones(len(time), dtype=bool)
    for name in HIGH:
        good &= lines[name] > 0.9 * supply
    for name in LOW:
        good &= lines[name] < 0.1 * supply
    if not good[-1]:
        raise DataError("the choppers are not straight and held at the end")
    bad = np.nonzero(~good)[0]
    settled = time[bad[-1] + 1] if len(bad) else time[0]
    return max(settled - stop, 0.0)


def measure(data):
    time, out, expect, stop, level, phase, clk, supply, chop = columns(
        data, "time", "out", "expect", "stop", "level", "phase", "clk", "vdd", "chop")
    lines = dict(zip(HIGH + LOW, columns(data, *(HIGH + LOW))))
    stop = constant(stop, "stop")
    level = constant(level, "level")
    phase = constant(phase, "phase")
    supply = constant(supply, "vdd")
    if not time[0] < stop < time[-1] - SWING_WINDOW_S:
        raise DataError("the stop lies outside the record or too near its end")

    # phase and level at the stop, from the waveforms themselves
    clock_high = np.interp(stop, time, clk) > supply / 2
    crossed = np.interp(stop, time, chop) > supply / 2
    if clock_high != (level > 0.5):
        raise DataError("CLK at the stop differs from the stop level")
    if crossed != (phase > 0.5):
        raise DataError("CHOP at the stop is not in the chosen phase")
    later = time >= stop + 1e-6
    if np.any(np.abs(clk[later] - clk[later][0]) > 0.1 * supply):
        raise DataError("CLK still moves after the stop")

    last = time >= time[-1] - ERROR_WINDOW_S
    error = (np.mean(out[last]) - np.mean(expect[last])) / GAIN
    swing = time >= time[-1] - SWING_WINDOW_S
    return [
        ("stop_us", stop * 1e6),
        ("read_from_us", time[last][0] * 1e6),
        ("stopped_crossed", 1 if crossed else 0),
        ("stopped_high", 1 if clock_high else 0),
        ("hold_us", held_from(time, lines, supply, stop) * 1e6),
        ("error_mv", abs(error) * 1e3),
        ("swing_mv", np.ptp(out[swing]) * 1e3),
    ]


def main(argv=None):
    return run("lc_clock_stop", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
