# ----------------------------------------------------------------------------
# lc_over_range.py    current channel recovery from an over-range input
# ----------------------------------------------------------------------------

from measure.lc_step import step_times
from measure.wrdata import DataError, columns, constant, run


def measure(data):
    time, out, shunt, chop, band = columns(data, "time", "out", "shunt", "chop", "band")
    found = step_times(time, out, shunt, chop, constant(band, "band"))
    if len(found) != 2:
        raise DataError("expected the step into over-range and the return")
    edge, recovery, final, final_from = found[-1]
    return [
        ("return_at_us", edge * 1e6),
        ("final_from_us", final_from * 1e6),
        ("final_v", final),
        ("recovery_us", recovery * 1e6),
    ]


def main(argv=None):
    return run("lc_over_range", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
