# ----------------------------------------------------------------------------
# transfer.py    transfer error of the staircase
# ----------------------------------------------------------------------------

from measure.settle import segments
from measure.wrdata import DataError, columns, constant, run


def transfer(out, sp, sn, vref, errmax):
    if errmax <= 0:
        raise DataError("errmax must be positive")

    figures = []
    worst = None
    for number, (_, last, _) in enumerate(segments(sp, sn), start=1):
        # Error referred to the sensed voltage, at the end of the level
        error = 2 * (out[last] - vref[last] - (sp[last] - sn[last]) / 2)
        figures.append((f"error_{number}_mv", error * 1e3))
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, last)

    error, last = worst
    error_mv = abs(error) * 1e3
    return figures + [
        ("error_mv", error_mv),
        ("worst_sense_v", sp[last] - sn[last]),
        ("worst_ground_mv", sn[last] * 1e3),
        ("within", 1 if error_mv <= 1000 * errmax else 0),
    ]


def measure(data):
    _, out, sp, sn, vref, errmax = columns(data, "time", "out", "sp", "sn", "vref", "errmax")
    return transfer(out, sp, sn, vref, constant(errmax, "errmax"))


def main(argv=None):
    return run("transfer", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
