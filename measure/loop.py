# ----------------------------------------------------------------------------
# loop.py    phase margin from double injection
# ----------------------------------------------------------------------------

import numpy as np

from measure.wrdata import DataError, columns, run

# Largest phase of T at the first point that still reads as negative feedback
LOW_PHASE_LIMIT_DEG = 10.0


def loop_gain(tv, ti):
    with np.errstate(all="ignore"):
        gain = (tv * ti - 1) / (tv + ti + 2)
    if not np.all(np.isfinite(gain)):
        raise DataError("loop gain is not finite (tv + ti + 2 is zero)")
    return gain


def interpolate(x, x0, x1, y0, y1):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def first_pass(past, values, level, log_frequency):
    """Return (k, log frequency) where values reach level between points k
    and k + 1, k + 1 being the first point at which past holds; None where
    it never holds."""
    found = np.nonzero(past)[0]
    if len(found) == 0:
        return None
    k = found[0] - 1
    return k, interpolate(level, values[k], values[k + 1], log_frequency[k], log_frequency[k + 1])


def margin(frequency, gain):
    if len(frequency) < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise DataError("frequency must be positive and rising, with two points or more")

    # Low-frequency checks
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    start_phase = (phase[0] + 180.0) % 360.0 - 180.0
    if abs(start_phase) > LOW_PHASE_LIMIT_DEG:
        raise DataError(f"low-frequency phase of T is {start_phase:.1f} deg, "
                        "not near 0 (feedback sign or sweep start)")
    if magnitude[0] <= 1:
        raise DataError(f"low-frequency |T| is {magnitude[0]:.3g}, not above 1")
    # Lag from 0 degrees, not from the first point, which may already sit
    # above the dominant pole
    lag = (phase[0] - start_phase) - phase
    log_frequency = np.log(frequency)

    # Unity-gain crossing
    log_magnitude = np.log(magnitude)
    unity = first_pass(magnitude < 1, log_magnitude, 0.0, log_frequency)
    if unity is None:
        raise DataError("|T| never falls below 1")
    k, log_crossing = unity
    crossing_lag = interpolate(log_crossing, log_frequency[k], log_frequency[k + 1],
                               lag[k], lag[k + 1])

    figures = [
        ("pm_deg", 180.0 - crossing_lag),
        ("crossover_mhz", np.exp(log_crossing) / 1e6),
        ("loop_gain_db", 20 * np.log10(magnitude[0])),
    ]

    # Lag of 135 degrees
    lag135 = first_pass(lag >= 135.0, lag, 135.0, log_frequency)
    if lag135 is not None:
        figures.append(("lag135_mhz", np.exp(lag135[1]) / 1e6))

    # Gain margin at the first lag of 180 degrees above the crossover
    lag180 = first_pass((lag >= 180.0) & (log_frequency > log_crossing), lag, 180.0, log_frequency)
    if lag180 is not None:
        j, log_lag180 = lag180
        magnitude180 = interpolate(log_lag180, log_frequency[j], log_frequency[j + 1],
                                   log_magnitude[j], log_magnitude[j + 1])
        figures += [("gain_margin_db", -20 * magnitude180 / np.log(10)),
                    ("lag180_mhz", np.exp(log_lag180) / 1e6)]
    return figures


def feedback_pole(frequency, feedback, crossover_hz):
    """Return the -3 dB point of the feedback network against its first
    point, its ratio to the loop crossover and its lag at the crossover."""
    if np.any(np.abs(feedback) == 0):
        raise DataError("the feedback is zero at some point of the sweep")
    relative = feedback / feedback[0]
    magnitude = np.abs(relative)
    log_frequency = np.log(frequency)

    pole = first_pass(magnitude < 1 / np.sqrt(2), np.log(magnitude), np.log(1 / np.sqrt(2)),
                      log_frequency)
    if pole is None:
        raise DataError("the feedback never falls by 3 dB within the sweep")
    log_pole = pole[1]

    lag = -np.degrees(np.unwrap(np.angle(relative)))
    crossover_lag = np.interp(np.log(crossover_hz), log_frequency, lag)
    pole_hz = np.exp(log_pole)
    return [
        ("inn_pole_mhz", pole_hz / 1e6),
        ("inn_pole_ratio", pole_hz / crossover_hz),
        ("feedback_lag_deg", crossover_lag),
    ]


def measure(data):
    frequency, tv, ti, feedback = columns(data, "frequency", complex_names=("tv", "ti", "fb"))
    figures = margin(frequency, loop_gain(tv, ti))
    crossover_hz = dict(figures)["crossover_mhz"] * 1e6
    return figures + feedback_pole(frequency, feedback, crossover_hz)


def main(argv=None):
    return run("loop", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
