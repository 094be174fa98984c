# ----------------------------------------------------------------------------
# lc_loop.py    current channel loop margins in both held phases
# ----------------------------------------------------------------------------

from measure.loop import loop_gain, margin
from measure.wrdata import DataError, columns, run

PHASES = ("straight", "crossed")


def measure(data):
    figures = []
    found = {}
    for phase in PHASES:
        frequency, tv, ti = columns(data, "frequency",
                                    complex_names=(f"tv_{phase}", f"ti_{phase}"))
        found[phase] = dict(margin(frequency, loop_gain(tv, ti)))
        if "gain_margin_db" not in found[phase]:
            raise DataError(f"the {phase} loop gain never lags by 180 deg above its crossover")
        figures += [(f"pm_{phase}_deg", found[phase]["pm_deg"]),
                    (f"gain_margin_{phase}_db", found[phase]["gain_margin_db"]),
                    (f"crossover_{phase}_khz", found[phase]["crossover_mhz"] * 1e3)]

    return figures + [
        ("pm_deg", min(found[phase]["pm_deg"] for phase in PHASES)),
        ("gain_margin_db", min(found[phase]["gain_margin_db"] for phase in PHASES)),
        ("crossover_khz", max(found[phase]["crossover_mhz"] for phase in PHASES) * 1e3),
    ]


def main(argv=None):
    return run("lc_loop", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
