# ----------------------------------------------------------------------------
# lc_step.py    current channel settling after each shunt step
# ----------------------------------------------------------------------------

from measure.lc_settle import averaged, edges_of, final_mean, settle_time
from measure.wrdata import DataError, columns, constant, run


def step_times(time, out, stimulus, chop, band):
    """(edge, settling time, final value, start of its final window) of every
    edge of the stimulus."""
    edges, _, ends, means = averaged(time, out, chop)
    figures = []
    for edge, stop in edges_of(time, stimulus):
        final, window = final_mean(time, out, edges, stop)
        if window[0] <= edge:
            raise DataError(f"the step at {edge:.6g} s is too short for its final value")
        figures.append((edge, settle_time(ends, means, edge, stop, final, band), final, window[0]))
    return figures


def measure(data):
    time, out, shunt, chop, band = columns(data, "time", "out", "shunt", "chop", "band")
    found = step_times(time, out, shunt, chop, constant(band, "band"))
    if len(found) != 2:
        raise DataError(f"expected a rising and a falling step, found {len(found)} edges")
    (rise_at, rise, _, rise_final), (fall_at, fall, _, fall_final) = found
    return [
        ("rise_at_us", rise_at * 1e6),
        ("rise_final_from_us", rise_final * 1e6),
        ("settle_rise_us", rise * 1e6),
        ("fall_at_us", fall_at * 1e6),
        ("fall_final_from_us", fall_final * 1e6),
        ("settle_fall_us", fall * 1e6),
        ("settle_us", max(rise, fall) * 1e6),
    ]


def main(argv=None):
    return run("lc_step", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
