# ----------------------------------------------------------------------------
# enable.py    OUT settling after EN rises
# ----------------------------------------------------------------------------

import numpy as np

from measure.supply_step import BAND, edge
from measure.wrdata import DataError, columns, constant, run

# The transfer limit, 20 mV referred to the sensed voltage, is 10 mV at OUT
FINAL_TOLERANCE = 10e-3


def rise(time, out, en, edge_at, ideal):
    """Return (seconds, excursion, final error, note) of OUT after EN's rise at edge_at."""
    if np.any(np.diff(time) < 0):
        raise DataError("time runs backwards")
    if not time[0] < edge_at < time[-1]:
        raise DataError(f"EN edge at {edge_at * 1e6:g} us lies outside the data")

    # EN must rise at the edge, by at least a quarter of its end level
    first = int(np.searchsorted(time, edge_at))
    before = en[max(first - 1, 0)]
    if not en[-1] - before > 0.25 * abs(en[-1]):
        raise DataError(f"EN does not rise at {edge_at * 1e6:g} us "
                        f"({before:.3g} V before, {en[-1]:.3g} V at the end)")

    # An end value away from the ideal output is no enabled amplifier, so the
    # whole window stands as the figure
    error = out[-1] - ideal
    span = time[-1] - time[first]
    if abs(error) > FINAL_TOLERANCE:
        return span, np.abs(out[first:] - ideal).max(), error, (
            f"OUT ends {error * 1e3:.3g} mV from the ideal output")

    # A short EN pulse that the buffer filters leaves OUT in its band
    excursion = np.abs(out[first:] - out[-1]).max()
    if excursion <= BAND:
        return 0.0, excursion, error, f"OUT stays within {BAND * 1e3:g} mV of its end value"

    excursion, seconds, note = edge(time, out, first, len(time) - 1)
    return seconds, excursion, error, note


def enable(time, cases, ideal):
    """Figures for each case name: {name: (out, en, edge_at)}."""
    figures = []
    notes = []
    for name, (out, en, edge_at) in cases.items():
        seconds, excursion, error, note = rise(time, out, en, edge_at, ideal)
        figures += [
            (f"{name}_us", seconds * 1e6),
            (f"{name}_edge_us", edge_at * 1e6),
            (f"{name}_excursion_mv", excursion * 1e3),
            (f"{name}_final_error_mv", abs(error) * 1e3),
        ]
        if note:
            notes.append((f"{name}_note", note))
    return figures + notes


def measure(data):
    time, out, en, edge_at, ideal = columns(data, "time", "out", "en", "edge", "ideal")
    cases = {"enable": (out, en, constant(edge_at, "edge"))}
    return enable(time, cases, constant(ideal, "ideal"))


def main(argv=None):
    return run("enable", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
