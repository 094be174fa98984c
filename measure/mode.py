# ----------------------------------------------------------------------------
# mode.py    OUT settling after the mode-change cases
# ----------------------------------------------------------------------------

from measure.enable import enable
from measure.wrdata import columns, constant, run

CASES = ("short_pulse", "long_pulse", "ramp")
PULSES = ("short_pulse", "long_pulse")


def mode(time, cases, ideal):
    figures = enable(time, cases, ideal)
    values = dict(figures)
    return figures + [("pulse_us", max(values[f"{name}_us"] for name in PULSES))]


def measure(data):
    time, ideal = columns(data, "time", "ideal")
    cases = {}
    for name in CASES:
        out, en, edge_at = columns(data, f"out_{name}", f"en_{name}", f"edge_{name}")
        cases[name] = (out, en, constant(edge_at, f"edge_{name}"))
    return mode(time, cases, constant(ideal, "ideal"))


def main(argv=None):
    return run("mode", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
