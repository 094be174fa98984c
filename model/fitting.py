# ----------------------------------------------------------------------------
# fitting.py    parameters of the Verilog-A amplifier model from transistor runs
# ----------------------------------------------------------------------------

import math

import numpy as np

from measure.settle import segments, settle, settling_time
from measure.wrdata import DataError


class FitError(ValueError):
    pass


# open-loop fit
LOW_PHASE_DEG            = 5.0     # largest phase at the first point, deg
FIT_BAND_ABOVE_CROSSOVER = 3.0     # band end over the loop crossover
OPEN_LOOP_FIT_MAX_DB     = 0.5     # RMS error, a neper counted as 8.7 dB
RESONANCE_SEARCH         = 30.0    # peak searched up to this over the crossover
WIDE_BAND_ABOVE_PEAK     = 1.25    # wide band end over the resonance peak
LOAD_MATCH_A             = 1e-6    # load run taken as the fit's current, A

# slew rates
# The window is longer than the 10 ns input edge, whose feedthrough through
# the compensation lifts any shorter one.
SLEW_WINDOW_S   = 50e-9
SLEW_EDGE_SHARE = 0.9              # slewing edges, share of the largest step

# rising recovery, window as shares of the step
RECOVERY_WINDOW = (0.75, 0.99)
RECOVERY_POINTS = 60
RECOVERY_FLOOR  = 1e-4             # V, below the error read in the window


def _positive_rising(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 3:
        raise FitError("frequency needs three points or more")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("frequency must be finite, positive and rising")
    return frequency


def _finite(name, values):
    values = np.asarray(values)
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name} holds NaN or inf")
    return values


def _stepped(time, out, stim):
    """time and out as finite arrays, and the (first, last, step) of every
    edge of stim, from measure.settle.segments."""
    time = _finite("time", np.asarray(time, dtype=float))
    out = _finite("out", np.asarray(out, dtype=float))
    try:
        return time, out, segments(stim)
    except ValueError as error:
        raise FitError(str(error)) from None


def _log_crossing(frequency, values, level):
    """First frequency at which values falls through level, interpolated in log-log."""
    below = np.nonzero(values < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError(f"the sweep does not fall through {level:.4g}")
    k = below[0]
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    y0, y1 = math.log(values[k - 1]), math.log(values[k])
    return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))


# ----------------------------------------------------------------------------
# Open-loop gain: a0, two poles and a zero
# ----------------------------------------------------------------------------

def two_pole(frequency, a0, fp1, fp2):
    s = 1j * np.asarray(frequency, dtype=float)
    return a0 / ((1 + s / fp1) * (1 + s / fp2))


def pole_zero(frequency, a0, fp1, fp2, fz):
    """Two poles and a left-half-plane zero at fz."""
    s = 1j * np.asarray(frequency, dtype=float)
    return two_pole(frequency, a0, fp1, fp2) * (1 + s / fz)


def _least_squares(residual, start, iterations=200):
    """Parameters that minimise the sum of squares of residual(p), by
    Levenberg-Marquardt with a forward-difference Jacobian."""
    p = np.asarray(start, dtype=float)
    r = residual(p)
    cost, damping = r @ r, 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(p)))
        for i in range(len(p)):
            dp = np.zeros(len(p))
            dp[i] = 1e-6
            jacobian[:, i] = (residual(p + dp) - r) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while damping < 1e10:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            step = np.clip(step, -1, 1)
            trial = residual(p + step)
            if trial @ trial < cost:
                p, r, cost = p + step, trial, trial @ trial
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
        else:
            break
        if np.max(np.abs(step)) < 1e-9:
            break
    return p, r


def open_loop(frequency, gain, beta):
    """Return {a0, fp1_hz, fp2_hz, fz_hz, crossover_hz, fit_rms_db} of a fit
    of two poles and a left-half-plane zero.

    a0 is the gain at the first point, which must lie below the dominant
    pole. fp1, fp2 and fz are fitted in log-complex least squares over the
    band from the first point to FIT_BAND_ABOVE_CROSSOVER times the crossover
    of beta times the gain, where the loop's phase margin is made. The
    compensation to the cascode node puts the zero near the crossover; a
    response without one leaves fz far above the band.
    """
    frequency = _positive_rising(frequency)
    gain = _finite("open-loop gain", np.asarray(gain, dtype=complex))
    if gain.shape != frequency.shape:
        raise FitError("open-loop gain and frequency differ in length")
    if not 0 < beta <= 1:
        raise FitError(f"feedback factor {beta} is not in (0, 1]")
    start_phase = math.degrees(np.angle(gain[0]))
    if abs(start_phase) > LOW_PHASE_DEG:
        raise FitError(f"open-loop phase at {frequency[0]:.3g} Hz is {start_phase:.1f} deg, "
                       "not near 0 (sign, or sweep starts above the first pole)")
    a0 = abs(gain[0])
    if beta * a0 <= 10:
        raise FitError(f"open-loop gain {a0:.3g} leaves no loop gain")

    # start: the dominant pole at -3 dB, the second pole from the lag at the
    # crossover, the zero a decade above the band
    magnitude = np.abs(gain)
    crossover = _log_crossing(frequency, beta * magnitude, 1.0)
    fp1 = _log_crossing(frequency, magnitude, a0 / math.sqrt(2))
    lag = -math.degrees(np.angle(np.interp(crossover, frequency, gain.real)
                                 + 1j * np.interp(crossover, frequency, gain.imag)))
    lag -= math.degrees(math.atan(crossover / fp1))
    fp2 = crossover / math.tan(math.radians(min(max(lag, 0.5), 80.0)))
    fz = 10 * FIT_BAND_ABOVE_CROSSOVER * crossover

    band = frequency <= FIT_BAND_ABOVE_CROSSOVER * crossover
    f_fit, g_fit = frequency[band], gain[band]

    def residual(p):
        error = np.log(pole_zero(f_fit, a0, *np.exp(p)) / g_fit)
        return np.concatenate([error.real, error.imag])

    p, r = _least_squares(residual, np.log([fp1, fp2, fz]))
    fp1, fp2, fz = np.exp(p)
    rms_db = 20 / math.log(10) * math.sqrt(np.mean(r ** 2))
    if rms_db > OPEN_LOOP_FIT_MAX_DB:
        raise FitError(f"two-pole one-zero fit is {rms_db:.2f} dB RMS off its band, more than "
                       f"{OPEN_LOOP_FIT_MAX_DB} dB")
    if fp2 <= fp1:
        raise FitError("the fitted second pole lies below the first")
    return {"a0": a0, "fp1_hz": float(fp1), "fp2_hz": float(fp2), "fz_hz": float(fz),
            "crossover_hz": crossover, "fit_rms_db": rms_db}


def resonant(frequency, a0, fp1, fp2, fz, f0, q0, fp3=None):
    """pole_zero with a third pole (fp2 again unless given) and a pole pair
    at f0 of quality factor q0."""
    s = 1j * np.asarray(frequency, dtype=float)
    fp3 = fp2 if fp3 is None else fp3
    pair = 1 + s / (q0 * f0) + (s / f0) ** 2
    return pole_zero(frequency, a0, fp1, fp2, fz) / ((1 + s / fp3) * pair)


def wide_loop(frequency, gain, loop):
    """Return {fp1_hz, fp2_hz, fz_hz, f0_hz, q0, peak_hz, band_hz, fit_rms_db,
    crossover_band_rms_db} of a fit of resonant() over a band that runs past
    the resonance of the compensation's local loop.

    The resonance is the first peak of the gain above the crossover. The
    band ends WIDE_BAND_ABOVE_PEAK times above it, and the fit starts from
    the poles and zero of open_loop(). A free third pole settles onto the
    second at every corner, so the two share fp2.
    """
    frequency = _positive_rising(frequency)
    gain = _finite("open-loop gain", np.asarray(gain, dtype=complex))
    if gain.shape != frequency.shape:
        raise FitError("open-loop gain and frequency differ in length")
    crossover = loop["crossover_hz"]
    magnitude = np.abs(gain)
    search = np.nonzero((frequency > crossover) & (frequency < RESONANCE_SEARCH * crossover))[0]
    peaks = [k for k in search[1:-1] if magnitude[k - 1] < magnitude[k] >= magnitude[k + 1]]
    if not peaks:
        raise FitError(f"the gain has no resonance below {RESONANCE_SEARCH:g} times the crossover")
    peak = frequency[peaks[0]]
    band_end = WIDE_BAND_ABOVE_PEAK * peak
    if frequency[-1] < band_end:
        raise FitError("the sweep ends before the wide band")
    band = frequency <= band_end
    f_fit, g_fit, a0 = frequency[band], gain[band], loop["a0"]

    # start: the pair at the peak, Q from the peak over the roll-off below it
    valley = magnitude[search[0]:peaks[0] + 1].min()
    q0 = max(magnitude[peaks[0]] / valley, 1.0)

    def residual(p):
        error = np.log(resonant(f_fit, a0, *np.exp(p)) / g_fit)
        return np.concatenate([error.real, error.imag])

    start = np.log([loop["fp1_hz"], 3 * loop["fp2_hz"], loop["fz_hz"], peak, q0])
    p, r = _least_squares(residual, start, iterations=400)
    fp1, fp2, fz, f0, q0 = np.exp(p)
    rms_db = 20 / math.log(10) * math.sqrt(np.mean(r ** 2))
    inner = frequency <= FIT_BAND_ABOVE_CROSSOVER * crossover
    error = np.log(resonant(frequency[inner], a0, fp1, fp2, fz, f0, q0) / gain[inner])
    inner_db = 20 / math.log(10) * math.sqrt(np.mean(np.concatenate([error.real, error.imag]) ** 2))
    if max(rms_db, inner_db) > OPEN_LOOP_FIT_MAX_DB:
        raise FitError(f"the wide fit is {rms_db:.2f} dB RMS off its band and {inner_db:.2f} dB "
                       f"off the crossover band, more than {OPEN_LOOP_FIT_MAX_DB} dB")
    if not (fp1 < fz and fp1 < fp2):
        raise FitError("the wide fit's poles and zero are out of order")
    return {"fp1_hz": float(fp1), "fp2_hz": float(fp2), "fz_hz": float(fz), "f0_hz": float(f0),
            "q0": float(q0), "peak_hz": float(peak), "band_hz": float(band_end),
            "fit_rms_db": rms_db, "crossover_band_rms_db": inner_db}


def load_dependence(currents, q0, f0, iq):
    """Return {kq, kw, fit_rms} with q0 = Q e^(kq (i - iq)) and f0 = F
    e^(kw (i - iq)) over runs at the output currents i, fitted in log
    least squares through the run at iq, where Q and F are read.

    The output devices close the compensation's local loop, so the pole
    pair follows the current that OUT sources.
    """
    currents = _finite("output current", np.asarray(currents, dtype=float))
    q0 = _finite("q0", np.asarray(q0, dtype=float))
    f0 = _finite("f0", np.asarray(f0, dtype=float))
    if currents.ndim != 1 or len(currents) < 3 or q0.shape != currents.shape or f0.shape != currents.shape:
        raise FitError("the load runs need three currents or more, each with q0 and f0")
    if np.any(q0 <= 0) or np.any(f0 <= 0):
        raise FitError("a load run has a pole pair that is not positive")
    at = np.abs(currents - iq)
    reference = int(np.argmin(at))
    if at[reference] > LOAD_MATCH_A:
        raise FitError(f"no load run lies at the fit's output current {iq:.4g} A")
    shift = currents - iq
    if np.sum(shift < -LOAD_MATCH_A) == 0 or np.sum(shift > LOAD_MATCH_A) == 0:
        raise FitError("the load runs need currents on both sides of the fit's")
    lq, lw = np.log(q0) - math.log(q0[reference]), np.log(f0) - math.log(f0[reference])
    kq, kw = (float(shift @ y / (shift @ shift)) for y in (lq, lw))
    rms = float(math.sqrt(np.mean(np.concatenate([lq - kq * shift, lw - kw * shift]) ** 2)))
    return {"kq": kq, "kw": kw, "fit_rms": rms}


# ----------------------------------------------------------------------------
# Input capacitance
# ----------------------------------------------------------------------------

def input_capacitance(frequency, i_p, i_n, v_p, v_n, at_hz):
    """Return (ccm, cdif) in F: the capacitance of each input to VSS and the
    capacitance between the inputs, from the input currents and voltages at
    at_hz. For that pair of capacitors
        i_p + i_n = s ccm (v_p + v_n)
        i_n - i_p = s (ccm + 2 cdif) (v_n - v_p)
    The pair's gate-source capacitance couples the inputs through the tail,
    so cdif carries what one input's move does to the other.
    """
    frequency = _positive_rising(frequency)
    arrays = [_finite(name, np.asarray(values, dtype=complex)) for name, values in
              [("iinp", i_p), ("iinn", i_n), ("vinp", v_p), ("vinn", v_n)]]
    if any(array.shape != frequency.shape for array in arrays):
        raise FitError("the input sweeps differ in length")
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise FitError(f"{at_hz:.3g} Hz is outside the sweep")
    i_p, i_n, v_p, v_n = [np.interp(at_hz, frequency, array.real) + 1j * np.interp(at_hz, frequency, array.imag)
                          for array in arrays]
    omega = 2 * math.pi * at_hz
    if abs(v_p + v_n) == 0 or abs(v_n - v_p) == 0:
        raise FitError("the input voltages leave a capacitance undetermined")
    ccm = ((i_p + i_n) / (v_p + v_n)).imag / omega
    cdiff = ((i_n - i_p) / (v_n - v_p)).imag / omega
    if ccm <= 0 or cdiff <= 0:
        raise FitError("the input admittance is not capacitive")
    return ccm, (cdiff - ccm) / 2


# ----------------------------------------------------------------------------
# Slew rates from the step
# ----------------------------------------------------------------------------

def slew_rates(time, out, stim, window=SLEW_WINDOW_S):
    """Return (rise, fall) in V/s: the steepest output slope over window,
    averaged over the rising and over the falling slewing edges."""
    time, out, edges = _stepped(time, out, stim)
    if np.any(np.diff(time) <= 0):
        raise FitError("time does not rise")
    largest = max(abs(step[0]) for _, _, step in edges)
    rising, falling = [], []
    for first, last, step in edges:
        if abs(step[0]) < SLEW_EDGE_SHARE * largest:
            continue
        grid = np.arange(time[first], time[last], window / 50)
        if len(grid) < 51:
            raise FitError("an edge's segment is shorter than the slope window")
        trace = np.interp(grid, time, out)
        slope = (trace[50:] - trace[:-50]) / (grid[50:] - grid[:-50])
        if step[0] > 0:
            rising.append(slope.max())
        else:
            falling.append(-slope.min())
    if not rising or not falling:
        raise FitError("the step needs a rising and a falling slewing edge")
    rise, fall = float(np.mean(rising)), float(np.mean(falling))
    if rise <= 0 or fall <= 0:
        raise FitError("the output does not follow the step's sign")
    return rise, fall


def recovery_grids(time, out, stim, window=RECOVERY_WINDOW):
    """[(grid, end, distance)] of every rising slewing edge of the
    transistors: times from where the output has covered window[0] of its
    step to where it has covered window[1], the edge's last time, and
    ln(|OUT at that time - OUT| + RECOVERY_FLOOR) on the grid."""
    time, out, edges = _stepped(time, out, stim)
    largest = max(abs(step[0]) for _, _, step in edges)
    grids = []
    for first, last, step in edges:
        if step[0] < SLEW_EDGE_SHARE * largest:
            continue
        final = out[last - 1]
        share = (out[first:last] - out[first]) / (final - out[first])
        if share.max() < window[1]:
            raise FitError("a rising edge does not reach the recovery window")
        begin = time[first + int(np.argmax(share >= window[0]))]
        end = time[first + int(np.argmax(share >= window[1]))]
        grid = np.linspace(begin, end, RECOVERY_POINTS)
        distance = np.log(np.abs(final - np.interp(grid, time, out)) + RECOVERY_FLOOR)
        grids.append((grid, float(time[last - 1]), distance))
    if not grids:
        raise FitError("the step has no rising slewing edge")
    return grids


def recovery_residual(grids, time, out):
    """The model's log distance from each edge's end less the transistors',
    on the grids of recovery_grids()."""
    time = _finite("time", np.asarray(time, dtype=float))
    out = _finite("out", np.asarray(out, dtype=float))
    parts = []
    for grid, end, distance in grids:
        final = np.interp(end, time, out)
        parts.append(np.log(np.abs(final - np.interp(grid, time, out)) + RECOVERY_FLOOR) - distance)
    return np.concatenate(parts)


def recovery(residual, start=(0.3, 50e-9), iterations=15):
    """Return (kr, taur, rms) that bring residual(kr, taur) closest to zero,
    kr between 0 and 1 and taur positive; each call of residual is one model
    run."""
    def scaled(p):
        return residual(1 / (1 + math.exp(-p[0])), math.exp(p[1]))
    kr, taur = start
    p, r = _least_squares(scaled, np.array([math.log(kr / (1 - kr)), math.log(taur)]), iterations)
    return 1 / (1 + math.exp(-p[0])), math.exp(p[1]), float(math.sqrt(np.mean(r ** 2)))


# ----------------------------------------------------------------------------
# Offset and output limits from the open-loop DC sweep
# ----------------------------------------------------------------------------

def limit_slope(y, yhi, ylo, shi, slo):
    """Linv'(y) of the model's soft limit (y relative to vo0)."""
    ehi, elo = math.exp((y - yhi) / shi), math.exp((ylo - y) / slo)
    if ehi >= 1 or elo >= 1:
        raise FitError("the fit's output level lies outside the output limits")
    return 1 / (1 - ehi) + 1 / (1 - elo) - 1


def limit_inverse(y, yhi, ylo, shi, slo):
    """Linv(y) of the model and its slope, inside the limits (y relative to vo0)."""
    ehi, elo = math.exp((y - yhi) / shi), math.exp((ylo - y) / slo)
    if ehi >= 1 or elo >= 1:
        raise FitError("the fit's output level lies outside the output limits")
    value = y - shi * math.log(1 - ehi) + slo * math.log(1 - elo)
    return value, limit_slope(y, yhi, ylo, shi, slo)


def dc_transfer(vd, out, vdd, vo0):
    """Return {vos, dhi, dlo, shi, slo} from OUT against INP - INN.

    vos is minus the input at which OUT crosses vo0. The limits are how far
    the output's ends lie from the rails. Each knee width is the distance
    from its limit to the point where the slope has fallen to half its value
    at vo0, over ln 2, as in a soft limit L with one knee.
    """
    vd = _finite("vd", np.asarray(vd, dtype=float))
    out = _finite("out", np.asarray(out, dtype=float))
    if vd.shape != out.shape or len(vd) < 5:
        raise FitError("the DC sweep needs five points or more, of equal length")
    if np.any(np.diff(vd) <= 0):
        raise FitError("the DC sweep does not rise")
    if np.any(np.diff(out) < -1e-6 * np.ptp(out)):
        raise FitError("OUT falls as INP - INN rises (inputs swapped)")
    if not out[0] < vo0 < out[-1]:
        raise FitError(f"OUT does not cross {vo0} V in the sweep")
    slope = np.gradient(out, vd)
    middle = int(np.argmin(np.abs(out - vo0)))
    vos = -float(np.interp(vo0, out, vd))
    top, bottom = float(out.max()), float(out.min())
    half = slope[middle] / 2
    if slope[-1] > half or slope[0] > half:
        raise FitError("the sweep ends before the output limits")
    upper = middle + int(np.argmax(slope[middle:] < half))
    lower = middle - int(np.argmax(slope[middle::-1] < half))
    shi = (top - out[upper]) / math.log(2)
    slo = (out[lower] - bottom) / math.log(2)
    if shi <= 0 or slo <= 0:
        raise FitError("an output limit has no knee")
    return {"vos": vos, "dhi": vdd - top, "dlo": bottom, "shi": shi, "slo": slo}


def model_parameters(gain, fp1, vos, limits, vdd, vo0):
    """a0, fp1 and vos of the model from the gain, dominant pole and offset
    measured at the output level vo0: the soft limit L divides the gain and
    multiplies the pole by Linv'(0) there, and shifts the input at which the
    output crosses vo0 by Linv(0) / a0."""
    value, slope = limit_inverse(0.0, vdd - limits["dhi"] - vo0, limits["dlo"] - vo0,
                                 limits["shi"], limits["slo"])
    a0 = gain * slope
    return {"a0": a0, "fp1": fp1 / slope, "vos": vos + value / a0}


# ----------------------------------------------------------------------------
# Supply coupling
# ----------------------------------------------------------------------------

def supply_shape(frequency, fzs, fps):
    """(1 + s/wzs) / (1 + s/wps), the shape of the supply path to the output."""
    s = 1j * np.asarray(frequency, dtype=float)
    return (1 + s / fzs) / (1 + s / fps)


def supply_coupling(frequency, measured, base, per_kin, per_kout, band):
    """Return {kin, kout, fzs_hz, fps_hz, fit_rms_db} that bring the model's
    VDD-to-OUT transfer closest to the measured one over band, in log-complex
    least squares.

    per_kin and per_kout are runs of the model with kin = 1 and with a flat
    kout = 1, each with the other term at 0, and base the run with both at 0.
    The output term enters the loop where kout does, so the model's transfer
    is base + kin (per_kin - base) + kout S(s) (per_kout - base), with S the
    supply shape. The start is the linear fit of kin, kout and a zero alone.
    """
    frequency = _positive_rising(frequency)
    arrays = [_finite(name, np.asarray(values, dtype=complex)) for name, values in
              [("measured", measured), ("base", base), ("per_kin", per_kin), ("per_kout", per_kout)]]
    if any(array.shape != frequency.shape for array in arrays):
        raise FitError("the supply-coupling sweeps differ in length")
    measured, base, per_kin, per_kout = arrays
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 5 or frequency[0] > band[0] or frequency[-1] < band[1]:
        raise FitError("the sweep does not cover the supply-coupling band")
    if np.any(np.abs(measured[inside]) == 0):
        raise FitError("the measured supply coupling is zero in the band")
    f_fit, target = frequency[inside], measured[inside]
    to_input, to_output, rest = (per_kin - base)[inside], (per_kout - base)[inside], base[inside]
    if np.any(np.abs(to_output) == 0):
        raise FitError("the flat kout run does not reach OUT")

    # start: kin, kout and kout/wzs solve linearly, the pole a decade above the band
    s = 2j * math.pi * f_fit
    weight = 1 / np.abs(target)
    matrix = np.column_stack([to_input, to_output, s * to_output]) * weight[:, None]
    stacked = np.vstack([matrix.real, matrix.imag])
    if np.linalg.matrix_rank(stacked) < 3:
        raise FitError("the supply terms act alike in the band")
    goal = (target - rest) * weight
    kin, kout, slope = np.linalg.lstsq(stacked, np.concatenate([goal.real, goal.imag]), rcond=None)[0]
    fzs = kout / (2 * math.pi * slope) if kout * slope > 0 else band[1]
    scale = abs(kin) or 1e-6, abs(kout) or 1e-3

    def transfer(p):
        shape = supply_shape(f_fit, math.exp(p[2]), math.exp(p[3]))
        return rest + p[0] * scale[0] * to_input + p[1] * scale[1] * shape * to_output

    def residual(p):
        ratio = transfer(p) / target
        if np.any(ratio == 0):
            return np.full(2 * len(f_fit), 1e3)
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    start = [kin / scale[0], kout / scale[1], math.log(fzs), math.log(10 * band[1])]
    p, r = _least_squares(residual, start)
    rms_db = 20 / math.log(10) * math.sqrt(np.mean(r ** 2))
    return {"kin": float(p[0] * scale[0]), "kout": float(p[1] * scale[1]),
            "fzs_hz": math.exp(p[2]), "fps_hz": math.exp(p[3]), "fit_rms_db": rms_db}


def band_error_db(frequency, model, measured, band):
    """Largest |20 log10(|model| / |measured|)| over band, dB."""
    frequency = _positive_rising(frequency)
    model = _finite("model", np.asarray(model, dtype=complex))
    measured = _finite("measured", np.asarray(measured, dtype=complex))
    if model.shape != frequency.shape or measured.shape != frequency.shape:
        raise FitError("the compared sweeps differ in length")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 3 or frequency[0] > band[0] or frequency[-1] < band[1]:
        raise FitError("the sweep does not cover the compared band")
    if np.any(np.abs(model[inside]) == 0) or np.any(np.abs(measured[inside]) == 0):
        raise FitError("a compared sweep is zero in the band")
    return float(np.max(np.abs(20 * np.log10(np.abs(model[inside]) / np.abs(measured[inside])))))


def worst_band_error_db(frequency, models, measured, band):
    """Largest band_error_db over pairs of model and measured sweeps."""
    if not models or len(models) != len(measured):
        raise FitError("the compared sweeps do not pair up")
    return max(band_error_db(frequency, model, reference, band)
               for model, reference in zip(models, measured))


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def edge_times(time, out, stim, band):
    """[(name, seconds)] of every edge of the step, from measure.settle."""
    try:
        figures = settle(np.asarray(time, dtype=float), np.asarray(out, dtype=float),
                         np.asarray(stim, dtype=float), band)
    except ValueError as error:
        raise FitError(str(error)) from None
    notes = [value for name, value in figures if name == "settle_note"]
    if notes:
        raise FitError("edge " + "; ".join(notes))
    return [(name, value * 1e-6) for name, value in figures
            if name.startswith("settle_") and name != "settle_us"]


def followed_times(time, out, stim, band):
    """[(name, seconds)] of every edge, named as by edge_times(), for a
    response that may not follow its steps: an edge that OUT does not leave
    the band on counts as settled at once (0 s), and one that has not settled
    by the end of its segment counts the segment's length."""
    time, out, edges = _stepped(time, out, stim)
    found = []
    for number, (first, last, step) in enumerate(edges, start=1):
        window = slice(first, last + 1)
        direction = "rise" if step[0] > 0 else "fall"
        try:
            seconds, _ = settling_time(time[window], out[window], band)
        except DataError:
            seconds = 0.0
        found.append((f"settle_{number}_{direction}_us", seconds))
    return found


def level_ends(time, out, stim):
    """[(seconds, OUT)] at the last flat sample before every edge after the
    first, and at the end of the data: where each level of the stimulus ends."""
    time, out, edges = _stepped(time, out, stim)
    return [(float(time[last]), float(out[last])) for _, last, _ in edges]


def settle_error(transistors, model):
    """Return (worst percent, [(edge, percent)]) of |model - transistors| / transistors."""
    if not transistors or len(transistors) != len(model):
        raise FitError("the two step responses have different edges")
    errors = []
    for (name, t_ref), (other, t_model) in zip(transistors, model):
        if name != other:
            raise FitError(f"edge {name} of the transistors meets {other} of the model")
        if t_ref <= 0:
            raise FitError(f"edge {name} of the transistors settles in {t_ref} s")
        errors.append((name, 100 * abs(t_model - t_ref) / t_ref))
    return max(value for _, value in errors), errors
