# ----------------------------------------------------------------------------
# startup.py    start-up error from a supply ramp
# ----------------------------------------------------------------------------

import math
import os

from measure.wrdata import DataError, columns, run

# ----------------------------------------------------------------------------
# Reference current window at 6 ramp times, by process corner (uA)
# ----------------------------------------------------------------------------

IREF_WINDOW_UA = {
    "tt": (4.0, 6.0),
    "ss": (3.0, 5.5),
    "ff": (4.5, 9.0),
}

# Skewed corners take the union of the ss and ff windows
for corner in ("sf", "fs"):
    IREF_WINDOW_UA[corner] = (min(IREF_WINDOW_UA["ss"][0], IREF_WINDOW_UA["ff"][0]),
                              max(IREF_WINDOW_UA["ss"][1], IREF_WINDOW_UA["ff"][1]))

STARTUP_LIMIT = 0.01
NAMES = ("iref_op", "iref_2", "iref_6", "iq_op", "iq_2", "isu_6")


def window(process):
    if not process:
        raise DataError("SIGNOFF_PROCESS is not set")
    if process not in IREF_WINDOW_UA:
        raise DataError(f"unknown SIGNOFF_PROCESS {process!r}, "
                        f"expected one of {', '.join(IREF_WINDOW_UA)}")
    return IREF_WINDOW_UA[process]


def startup(values, process):
    low, high = window(process)
    iref = values["iref_6"]
    notes = []

    # Failed start
    bad = [name for name in NAMES if not values[name] > 0]
    if bad:
        notes.append(f"{', '.join(bad)} NaN, zero or negative")
    elif not low <= iref * 1e6 <= high:
        notes.append(f"iref_6 {iref * 1e6:.3g} uA outside {low:g} to {high:g} uA ({process})")
    if not bad and values["isu_6"] > STARTUP_LIMIT * iref:
        notes.append(f"start-up device still carries more than {STARTUP_LIMIT:.0%} of iref_6")

    # Operating point against 2 ramp times
    if notes:
        error_pct = 100.0
    else:
        error_pct = max(abs(values[f"{name}_2"] - values[f"{name}_op"]) / values[f"{name}_op"]
                        for name in ("iref", "iq")) * 100

    figures = [("error_pct", error_pct)]
    if math.isfinite(iref):
        figures.append(("iref_ua", iref * 1e6))
    if not bad:
        figures.append(("startup_ratio_pct", values["isu_6"] / iref * 100))
    return figures + [("startup_note", note) for note in notes]


def measure(data):
    values = dict(zip(NAMES, columns(data, *NAMES)))
    count = len(values["iref_op"])
    if count != 1:
        raise DataError(f"expected one row, found {count}")
    process = os.environ.get("SIGNOFF_PROCESS", "").strip().lower()
    return startup({name: float(column[0]) for name, column in values.items()}, process)


def main(argv=None):
    return run("startup", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
