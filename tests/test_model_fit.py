# ----------------------------------------------------------------------------
# test_model_fit.py    fit code of the amplifier model on known responses
# ----------------------------------------------------------------------------

import math
import re
import textwrap
from pathlib import Path

import numpy as np
import pytest

from model import fit, fitting
from model.fitting import FitError

TOLERANCE = 0.02                   # relative, on every recovered value

FREQUENCY = np.logspace(0, 9, 181)
A0, FP1, FP2, BETA = 1.0e4, 200.0, 28e6, 2 / 3
# compensation to the cascode node: a zero below the second pole
ZERO_FP1, ZERO_FP2, FZ = 400.0, 11.6e6, 5.8e6
FIT_BAND_ABOVE_CROSSOVER = fitting.FIT_BAND_ABOVE_CROSSOVER


def close(value, expected, tolerance=TOLERANCE):
    return abs(value - expected) <= tolerance * abs(expected)


# local loop of the cascode compensation: a pole pair near 35 MHz and a
# third pole on the second
WIDE_FP2, WIDE_FZ, F0, Q0 = 39e6, 7.2e6, 35e6, 4.5


def resonant_gain():
    return fitting.resonant(FREQUENCY, A0, ZERO_FP1, WIDE_FP2, WIDE_FZ, F0, Q0)


def test_wide_loop_recovers_the_pole_pair():
    gain = resonant_gain()
    found = fitting.wide_loop(FREQUENCY, gain, fitting.open_loop(FREQUENCY, gain, BETA))
    assert close(found["f0_hz"], F0) and close(found["q0"], Q0)
    assert close(found["fz_hz"], WIDE_FZ) and close(found["fp2_hz"], WIDE_FP2)
    assert close(found["fp1_hz"], ZERO_FP1)
    assert found["band_hz"] > F0
    assert found["fit_rms_db"] < 0.01 and found["crossover_band_rms_db"] < 0.01


def test_wide_loop_needs_a_resonance():
    gain = fitting.pole_zero(FREQUENCY, A0, ZERO_FP1, ZERO_FP2, FZ)
    with pytest.raises(FitError, match="resonance"):
        fitting.wide_loop(FREQUENCY, gain, fitting.open_loop(FREQUENCY, gain, BETA))


def test_wide_loop_needs_the_band_past_the_peak():
    keep = FREQUENCY < 1.1 * F0
    gain = resonant_gain()[keep]
    loop = fitting.open_loop(FREQUENCY[keep], gain, BETA)
    with pytest.raises(FitError):
        fitting.wide_loop(FREQUENCY[keep], gain, loop)


# ----------------------------------------------------------------------------
# Open loop
# ----------------------------------------------------------------------------

def test_open_loop_recovers_gain_and_poles():
    found = fitting.open_loop(FREQUENCY, fitting.two_pole(FREQUENCY, A0, FP1, FP2), BETA)
    assert close(found["a0"], A0)
    assert close(found["fp1_hz"], FP1)
    assert close(found["fp2_hz"], FP2)
    # a factor of 2 on either pole lies outside the tolerance
    assert not close(found["fp2_hz"], 2 * FP2) and not close(found["fp1_hz"], FP1 / 2)


def test_open_loop_rejects_swapped_sign():
    with pytest.raises(FitError, match="phase"):
        fitting.open_loop(FREQUENCY, -fitting.two_pole(FREQUENCY, A0, FP1, FP2), BETA)


def test_open_loop_rejects_a_response_the_fit_cannot_follow():
    gain = fitting.two_pole(FREQUENCY, A0, FP1, FP2) / (1 + 1j * FREQUENCY / 1.5e6) ** 2
    with pytest.raises(FitError, match="RMS"):
        fitting.open_loop(FREQUENCY, gain, BETA)


def test_open_loop_recovers_the_zero():
    gain = fitting.pole_zero(FREQUENCY, A0, ZERO_FP1, ZERO_FP2, FZ)
    found = fitting.open_loop(FREQUENCY, gain, BETA)
    assert close(found["a0"], A0)
    assert close(found["fp1_hz"], ZERO_FP1)
    assert close(found["fp2_hz"], ZERO_FP2)
    assert close(found["fz_hz"], FZ)
    assert found["fit_rms_db"] < 0.01
    assert not close(found["fz_hz"], 2 * FZ) and not close(found["fz_hz"], FZ / 2)


def test_open_loop_of_two_poles_puts_the_zero_far_above_the_band():
    found = fitting.open_loop(FREQUENCY, fitting.two_pole(FREQUENCY, A0, FP1, FP2), BETA)
    assert found["fz_hz"] > 100 * FIT_BAND_ABOVE_CROSSOVER * found["crossover_hz"]


def test_open_loop_rejects_a_zero_in_the_right_half_plane():
    gain = fitting.pole_zero(FREQUENCY, A0, ZERO_FP1, ZERO_FP2, -FZ)
    with pytest.raises(FitError, match="RMS"):
        fitting.open_loop(FREQUENCY, gain, BETA)


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan,
                         fitting.pole_zero(FREQUENCY, A0, ZERO_FP1, ZERO_FP2, FZ))),
    (FREQUENCY, fitting.pole_zero(FREQUENCY, A0, ZERO_FP1, ZERO_FP2, FZ)[1:]),
    (FREQUENCY, -fitting.pole_zero(FREQUENCY, A0, ZERO_FP1, ZERO_FP2, FZ)),
])
def test_open_loop_with_a_zero_rejects_garbled_sweeps(frequency, gain):
    with pytest.raises(FitError):
        fitting.open_loop(frequency, gain, BETA)


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY[:2], fitting.two_pole(FREQUENCY[:2], A0, FP1, FP2)),
    (FREQUENCY[::-1], fitting.two_pole(FREQUENCY[::-1], A0, FP1, FP2)),
    (FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, fitting.two_pole(FREQUENCY, A0, FP1, FP2))),
    (FREQUENCY, fitting.two_pole(FREQUENCY, A0, FP1, FP2)[:-1]),
])
def test_open_loop_rejects_garbled_sweeps(frequency, gain):
    with pytest.raises(FitError):
        fitting.open_loop(frequency, gain, BETA)


def test_input_capacitance_splits_common_and_differential():
    s = 2j * math.pi * FREQUENCY
    ccm, cdif = 0.1e-12, 0.15e-12
    v_p, v_n = 0.05 * np.ones_like(s), np.ones_like(s)
    i_p = s * ccm * v_p + s * cdif * (v_p - v_n)
    i_n = s * ccm * v_n + s * cdif * (v_n - v_p)
    found = fitting.input_capacitance(FREQUENCY, i_p, i_n, v_p, v_n, 1e6)
    assert close(found[0], ccm) and close(found[1], cdif)
    # the two inputs' currents swapped read as a negative capacitance
    with pytest.raises(FitError, match="capacitive"):
        fitting.input_capacitance(FREQUENCY, i_n, i_p, v_p, v_n, 1e6)


def test_input_capacitance_rejects_inductive_or_outside_reads():
    s = 2j * math.pi * FREQUENCY
    v_p, v_n = 0.05 * np.ones_like(s), np.ones_like(s)
    with pytest.raises(FitError, match="capacitive"):
        fitting.input_capacitance(FREQUENCY, -s * 1e-13 * v_p, -s * 1e-13 * v_n, v_p, v_n, 1e6)
    with pytest.raises(FitError, match="outside"):
        fitting.input_capacitance(FREQUENCY, s * 1e-13 * v_p, s * 1e-13 * v_n, v_p, v_n, 1e10)
    with pytest.raises(FitError, match="length"):
        fitting.input_capacitance(FREQUENCY, s[:-1], s, v_p, v_n, 1e6)


# ----------------------------------------------------------------------------
# Pole pair against the output current
# ----------------------------------------------------------------------------

IQ, KQ, KW = 53e-6, 7000.0, 1200.0


def loaded_pairs(currents):
    shift = np.asarray(currents) - IQ
    return Q0 * np.exp(KQ * shift), F0 * np.exp(KW * shift)


def test_load_dependence_recovers_both_rates():
    currents = [IQ, IQ - 50e-6, IQ + 50e-6]
    found = fitting.load_dependence(currents, *loaded_pairs(currents), IQ)
    assert close(found["kq"], KQ) and close(found["kw"], KW) and found["fit_rms"] < 1e-9


def test_load_dependence_reads_the_pair_at_the_fit_current():
    currents = [IQ - 40e-6, IQ, IQ + 60e-6]
    q0, f0 = loaded_pairs(currents)
    found = fitting.load_dependence(currents, 1.1 * q0, f0, IQ)
    assert close(found["kq"], KQ) and close(found["kw"], KW)


def test_load_dependence_needs_both_sides_and_the_fit_current():
    with pytest.raises(FitError, match="both sides"):
        currents = [IQ, IQ + 20e-6, IQ + 50e-6]
        fitting.load_dependence(currents, *loaded_pairs(currents), IQ)
    with pytest.raises(FitError, match="fit's output current"):
        currents = [IQ - 50e-6, IQ + 10e-6, IQ + 50e-6]
        fitting.load_dependence(currents, *loaded_pairs(currents), IQ)
    with pytest.raises(FitError, match="three"):
        currents = [IQ, IQ + 50e-6]
        fitting.load_dependence(currents, *loaded_pairs(currents), IQ)
    with pytest.raises(FitError, match="not positive"):
        currents = [IQ - 50e-6, IQ, IQ + 50e-6]
        q0, f0 = loaded_pairs(currents)
        fitting.load_dependence(currents, -q0, f0, IQ)


def test_load_probe_reads_and_loads_copy_o():
    text = fit.load_probe((fit.BENCHES / "model_ac.sp").read_text())
    assert "Xampo vddo 0 inpo_a inno_a outo_a eno ls_amplifier\n" in text
    assert "Vouto outo_a outo 0\n" in text
    assert f"Iloado outo 0 dc {fit.LOAD_MARK}\n" in text
    assert re.search(r'(?m)^echo "op_iout_o_a = \$&op_iout_o_a"$', text)
    with pytest.raises(fit.BenchError):
        fit.load_probe(text.replace("Xampo", "Xother"))


# ----------------------------------------------------------------------------
# Slew rates
# ----------------------------------------------------------------------------

def slewing_step(rise, fall, tau=50e-9):
    """Output that slews at rise and fall towards each new level, then
    settles with tau, after a stimulus of steps 0.5 V up, down, 0.1 V up."""
    time = np.arange(0, 9e-6, 1e-9)
    stim = np.full_like(time, 0.5)
    stim[time >= 0.5e-6] = 1.0
    stim[time >= 3.5e-6] = 0.5
    stim[time >= 6.5e-6] = 0.6
    out = np.empty_like(time)
    out[0] = 0.35
    dt = time[1] - time[0]
    for k in range(1, len(time)):
        target = (stim[k] - 0.5) / 2 + 0.35
        rate = (target - out[k - 1]) / tau
        out[k] = out[k - 1] + dt * np.clip(rate, -fall, rise)
    return time, out, stim


def test_slew_rates_recovered_in_each_direction():
    time, out, stim = slewing_step(1.0e6, 0.7e6)
    rise, fall = fitting.slew_rates(time, out, stim)
    assert close(rise, 1.0e6) and close(fall, 0.7e6)
    # swapped directions are told apart
    assert not close(rise, 0.7e6)


def test_slew_rates_reject_an_inverted_output():
    time, out, stim = slewing_step(1.0e6, 1.0e6)
    with pytest.raises(FitError, match="sign"):
        fitting.slew_rates(time, 0.7 - out, stim)


def test_slew_rates_need_both_directions():
    time, out, stim = slewing_step(1.0e6, 1.0e6)
    keep = time < 3e-6
    with pytest.raises(FitError):
        fitting.slew_rates(time[keep], out[keep], stim[keep])


def test_recovery_residual_is_zero_on_the_same_waveform():
    time, out, stim = slewing_step(1.0e6, 0.7e6)
    grids = fitting.recovery_grids(time, out, stim)
    assert len(grids) == 1
    assert np.max(np.abs(fitting.recovery_residual(grids, time, out))) < 1e-9
    # a slower tail reads as a positive residual
    slower = slewing_step(1.0e6, 0.7e6, tau=60e-9)[1]
    assert np.mean(fitting.recovery_residual(grids, time, slower)) > 0


def test_recovery_grids_lie_on_the_rising_edge_within_its_window():
    time, out, stim = slewing_step(1.0e6, 0.7e6)
    (grid, end, distance), = fitting.recovery_grids(time, out, stim)
    low, high = fitting.RECOVERY_WINDOW
    share = (np.interp(grid, time, out) - 0.35) / 0.25
    assert 0.5e-6 < grid[0] < grid[-1] < end <= 3.5e-6
    assert low - 0.01 < share[0] and share[-1] < high + 0.01


def test_recovery_finds_the_minimum_of_its_residual():
    def residual(kr, taur):
        return np.array([math.log(kr / 0.4), math.log(taur / 80e-9), math.log(kr * taur / 32e-9)])
    kr, taur, rms = fitting.recovery(residual)
    assert close(kr, 0.4) and close(taur, 80e-9) and rms < 1e-3


# ----------------------------------------------------------------------------
# Offset and limits
# ----------------------------------------------------------------------------

def model_transfer(u, yhi, ylo, shi, slo):
    """y with Linv(y) = u, found by bisection inside the limits."""
    low, high = np.full_like(u, ylo), np.full_like(u, yhi)
    for _ in range(200):
        middle = (low + high) / 2
        with np.errstate(divide="ignore"):
            value = middle - shi * np.log1p(-np.exp((middle - yhi) / shi)) \
                + slo * np.log1p(-np.exp((ylo - middle) / slo))
        low = np.where(value < u, middle, low)
        high = np.where(value < u, high, middle)
    return (low + high) / 2


def test_dc_transfer_recovers_offset_and_limits():
    vdd, vo0, dhi, dlo, shi, slo, gain, vos = 1.2, 0.5, 0.03, 0.02, 0.04, 0.06, 1e4, -30e-6
    vd = np.arange(-3e-3, 3e-3 + 1e-7, 1e-6)
    limits = {"dhi": dhi, "dlo": dlo, "shi": shi, "slo": slo}
    core = fitting.model_parameters(gain, 100.0, vos, limits, vdd, vo0)
    out = vo0 + model_transfer(core["a0"] * (vd + core["vos"]), vdd - dhi - vo0, dlo - vo0, shi, slo)
    found = fitting.dc_transfer(vd, out, vdd, vo0)
    assert abs(found["vos"] - vos) < 1e-6
    assert abs(found["dhi"] - dhi) < 1e-3 and abs(found["dlo"] - dlo) < 1e-3
    assert close(found["shi"], shi) and close(found["slo"], slo)
    # the model's gain at vo0 is the measured one
    middle = np.argmin(np.abs(out - vo0))
    assert close(np.gradient(out, vd)[middle], gain, 0.05)


def test_model_parameters_keep_gain_bandwidth():
    limits = {"dhi": 0.02, "dlo": 0.0, "shi": 0.15, "slo": 0.3}
    core = fitting.model_parameters(1e4, 200.0, 0.0, limits, 1.2, 0.5)
    assert core["a0"] > 1e4 and math.isclose(core["a0"] * core["fp1"], 1e4 * 200.0)
    with pytest.raises(FitError, match="outside"):
        fitting.model_parameters(1e4, 200.0, 0.0, limits, 1.2, 1.19)


def test_dc_transfer_rejects_swapped_inputs_and_short_sweeps():
    vd = np.arange(-3e-3, 3e-3 + 1e-7, 1e-6)
    out = 0.5 + model_transfer(1e4 * vd, 0.68, -0.5, 0.05, 0.05)
    with pytest.raises(FitError, match="swapped"):
        fitting.dc_transfer(vd, out[::-1], 1.2, 0.5)
    narrow = np.abs(vd) < 2e-5
    with pytest.raises(FitError, match="limits"):
        fitting.dc_transfer(vd[narrow], out[narrow], 1.2, 0.5)
    with pytest.raises(FitError):
        fitting.dc_transfer(vd, np.where(vd > 0, np.nan, out), 1.2, 0.5)


# ----------------------------------------------------------------------------
# Supply coupling
# ----------------------------------------------------------------------------

def test_supply_coupling_recovers_both_terms():
    s = 1j * FREQUENCY
    gain = A0 / ((1 + s / FP1) * (1 + s / FP2))
    base = 0.01 / (1 + BETA * gain)
    per_kin = base + gain / (1 + BETA * gain)
    per_kout = base + 1 / (1 + BETA * gain)
    measured = base + (-9e-5) * (per_kin - base) + 0.52 * (per_kout - base)
    found = fitting.supply_coupling(FREQUENCY, measured, base, per_kin, per_kout, (1e3, 1e7))
    kin, kout = found["kin"], found["kout"]
    assert close(kin, -9e-5) and close(kout, 0.52)
    assert fitting.band_error_db(FREQUENCY, measured, measured, (1e3, 1e7)) == 0
    assert math.isclose(fitting.band_error_db(FREQUENCY, 2 * measured, measured, (1e3, 1e7)),
                        20 * math.log10(2))


def supply_runs(gain):
    """Runs of a loop around gain as the model bench makes them: no supply
    term, kin = 1, and a flat kout = 1."""
    closed = 1 / (1 + BETA * gain)
    base = 0.01 * closed
    return base, base + gain * closed, base + closed


def supply_transfer(runs, kin, kout, fzs, fps):
    base, per_kin, per_kout = runs
    return (base + kin * (per_kin - base)
            + kout * fitting.supply_shape(FREQUENCY, fzs, fps) * (per_kout - base))


KIN, KOUT, FZS, FPS = -4.3e-5, 0.027, 2.3e6, 10.6e6
SUPPLY_BAND = (1e3, 1e7)


def test_supply_coupling_recovers_the_zero_and_pole():
    runs = supply_runs(fitting.pole_zero(FREQUENCY, A0, ZERO_FP1, ZERO_FP2, FZ))
    measured = supply_transfer(runs, KIN, KOUT, FZS, FPS)
    found = fitting.supply_coupling(FREQUENCY, measured, *runs, SUPPLY_BAND)
    assert close(found["kin"], KIN) and close(found["kout"], KOUT)
    assert close(found["fzs_hz"], FZS) and close(found["fps_hz"], FPS)
    assert found["fit_rms_db"] < 0.01
    assert not close(found["fzs_hz"], 2 * FZS) and not close(found["fps_hz"], FPS / 2)


def test_supply_coupling_tells_zero_from_pole():
    runs = supply_runs(fitting.pole_zero(FREQUENCY, A0, ZERO_FP1, ZERO_FP2, FZ))
    measured = supply_transfer(runs, KIN, KOUT, FPS, FZS)
    found = fitting.supply_coupling(FREQUENCY, measured, *runs, SUPPLY_BAND)
    assert close(found["fzs_hz"], FPS) and close(found["fps_hz"], FZS)


def test_a_flat_supply_path_misses_the_rise():
    runs = supply_runs(fitting.pole_zero(FREQUENCY, A0, ZERO_FP1, ZERO_FP2, FZ))
    measured = supply_transfer(runs, KIN, KOUT, FZS, FPS)
    flat = supply_transfer(runs, KIN, KOUT, 1.0, 1.0)
    assert fitting.band_error_db(FREQUENCY, flat, measured, SUPPLY_BAND) > 3


def test_supply_coupling_cannot_follow_a_zero_in_the_right_half_plane():
    runs = supply_runs(fitting.pole_zero(FREQUENCY, A0, ZERO_FP1, ZERO_FP2, FZ))
    measured = supply_transfer(runs, KIN, KOUT, -FZS, FPS)
    found = fitting.supply_coupling(FREQUENCY, measured, *runs, SUPPLY_BAND)
    assert found["fit_rms_db"] > 1
    assert not close(found["fzs_hz"], FZS)


def test_supply_coupling_with_a_negative_kout():
    runs = supply_runs(fitting.pole_zero(FREQUENCY, A0, ZERO_FP1, ZERO_FP2, FZ))
    measured = supply_transfer(runs, KIN, -KOUT, FZS, FPS)
    found = fitting.supply_coupling(FREQUENCY, measured, *runs, SUPPLY_BAND)
    assert close(found["kout"], -KOUT) and close(found["fzs_hz"], FZS)


def test_supply_coupling_rejects_missing_or_garbled_runs():
    base, per_kin, per_kout = supply_runs(fitting.pole_zero(FREQUENCY, A0, ZERO_FP1, ZERO_FP2, FZ))
    measured = supply_transfer((base, per_kin, per_kout), KIN, KOUT, FZS, FPS)
    with pytest.raises(FitError, match="length"):
        fitting.supply_coupling(FREQUENCY, measured, base, per_kin, per_kout[:-1], SUPPLY_BAND)
    with pytest.raises(FitError, match="NaN"):
        fitting.supply_coupling(FREQUENCY, measured, base, per_kin,
                                np.where(FREQUENCY > 1e6, np.nan, per_kout), SUPPLY_BAND)
    with pytest.raises(FitError, match="reach"):
        fitting.supply_coupling(FREQUENCY, measured, base, per_kin, base, SUPPLY_BAND)
    with pytest.raises(FitError, match="alike"):
        fitting.supply_coupling(FREQUENCY, measured, base, per_kout, per_kout, SUPPLY_BAND)


def test_worst_band_error_in_either_order():
    ones = np.ones_like(FREQUENCY, dtype=complex)
    models, measured = [2 * ones, 1.1 * ones], [ones, ones]
    expected = 20 * math.log10(2)
    assert math.isclose(fitting.worst_band_error_db(FREQUENCY, models, measured, (1e3, 1e7)), expected)
    assert math.isclose(fitting.worst_band_error_db(FREQUENCY, models[::-1], measured, (1e3, 1e7)),
                        expected)
    with pytest.raises(FitError):
        fitting.worst_band_error_db(FREQUENCY, models, measured[:1], (1e3, 1e7))
    with pytest.raises(FitError):
        fitting.worst_band_error_db(FREQUENCY, [], [], (1e3, 1e7))


def test_supply_coupling_needs_the_whole_band():
    ones = np.ones_like(FREQUENCY, dtype=complex)
    with pytest.raises(FitError, match="band"):
        fitting.supply_coupling(FREQUENCY, ones, ones, 2 * ones, 3 * ones, (1e3, 1e10))
    with pytest.raises(FitError, match="band"):
        fitting.band_error_db(FREQUENCY, ones, ones, (0.1, 1e7))
    with pytest.raises(FitError, match="length"):
        fitting.band_error_db(FREQUENCY, ones[:-1], ones, (1e3, 1e7))


# ----------------------------------------------------------------------------
# Settle error
# ----------------------------------------------------------------------------

def test_settle_error_picks_the_worst_edge_in_either_order():
    reference = [("settle_1_rise_us", 1.0e-6), ("settle_2_fall_us", 1.0e-6)]
    larger_first = [("settle_1_rise_us", 1.3e-6), ("settle_2_fall_us", 1.1e-6)]
    larger_last = [("settle_1_rise_us", 1.1e-6), ("settle_2_fall_us", 0.7e-6)]
    assert math.isclose(fitting.settle_error(reference, larger_first)[0], 30.0)
    assert math.isclose(fitting.settle_error(reference, larger_last)[0], 30.0)


def test_settle_error_rejects_unmatched_edges():
    reference = [("settle_1_rise_us", 1.0e-6), ("settle_2_fall_us", 1.0e-6)]
    with pytest.raises(FitError):
        fitting.settle_error(reference, reference[:1])
    with pytest.raises(FitError):
        fitting.settle_error(reference, [("settle_1_rise_us", 1e-6), ("settle_2_rise_us", 1e-6)])
    with pytest.raises(FitError):
        fitting.settle_error([], [])


def test_edge_times_of_a_synthetic_step():
    time, out, stim = slewing_step(1.0e6, 1.0e6)
    edges = fitting.edge_times(time, out, stim, 1e-3)
    assert [name for name, _ in edges] == ["settle_1_rise_us", "settle_2_fall_us", "settle_3_rise_us"]
    # 0.25 V at 1 V/us, then ln(25 mV / 1 mV) tau of the exponential tail
    expected = 0.225e-6 + 50e-9 * math.log(25)
    assert abs(edges[0][1] - expected) < 0.05 * expected


def test_followed_times_agree_with_edge_times_on_a_followed_step():
    time, out, stim = slewing_step(1.0e6, 1.0e6)
    assert fitting.followed_times(time, out, stim, 1e-3) == fitting.edge_times(time, out, stim, 1e-3)


def test_followed_times_count_a_stuck_output_as_settled_at_once():
    time, _, stim = slewing_step(1.0e6, 1.0e6)
    stuck = np.zeros_like(time)
    edges = fitting.followed_times(time, stuck, stim, 1e-3)
    assert edges == [("settle_1_rise_us", 0.0), ("settle_2_fall_us", 0.0), ("settle_3_rise_us", 0.0)]
    with pytest.raises(FitError):
        fitting.edge_times(time, stuck, stim, 1e-3)
    reference = fitting.edge_times(*slewing_step(1.0e6, 1.0e6), 1e-3)
    assert math.isclose(fitting.settle_error(reference, edges)[0], 100.0)


def test_followed_times_count_an_unsettled_edge_as_its_segment():
    time, out, stim = slewing_step(1.0e6, 1.0e6)
    late = out.copy()
    late[(time > 3.4e-6) & (time < 3.5e-6)] += 0.01
    edges = dict(fitting.followed_times(time, late, stim, 1e-3))
    assert math.isclose(edges["settle_1_rise_us"], 3.5e-6 - 0.5e-6, rel_tol=0.01)


def test_level_ends_read_out_where_each_level_ends():
    time, out, stim = slewing_step(1.0e6, 1.0e6)
    ends = fitting.level_ends(time, out, stim)
    assert [round(when * 1e9) for when, _ in ends] == [3499, 6499, 8999]
    assert [round(level, 4) for _, level in ends] == [0.6, 0.35, 0.4]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_start_deck_takes_the_levels_of_each_run(tmp_path):
    template = (fit.BENCHES / "model_start.sp").read_text()
    for name, levels in fit.START_RUNS.items():
        text = fit.deck(template, tmp_path / "header.spice", [], "", levels=levels)
        values = dict(re.findall(r"level(\d)=(\S+)", text))
        assert [float(values[str(k)]) for k in range(6)] == list(levels)
        assert "* levels\n" not in text and text.count("level5") == 2
    with pytest.raises(fit.BenchError, match="levels"):
        fit.deck(template.replace("* levels\n", ""), tmp_path / "header.spice", [], "",
                 levels=fit.START_RUNS["low"])


def test_start_runs_hold_the_range_and_start_at_its_ends():
    assert [levels[0] for levels in fit.START_RUNS.values()] == [0.5, 1.1, 0.0]
    for levels in fit.START_RUNS.values():
        assert len(levels) == 6 and all(0.5 <= level <= 1.1 for level in levels[1:])


SETTLE = textwrap.dedent("""\
    * settle
    .include ../ip/lantern_sense.spice
    * ---- step: marks
    Vsp sp 0 pwl(0 0.5 1u 1.0)
    Xdut VDD 0 SENSE_P SENSE_N VREF OUT lantern_sense
    * ---- end of step
    .control
    tran 2n 15.5u
    .endc
    """)


def test_settle_step_takes_the_marked_lines_and_the_transient():
    lines, transient = fit.settle_step(SETTLE)
    assert lines.splitlines() == ["Vsp sp 0 pwl(0 0.5 1u 1.0)",
                                  "Xdut VDD 0 SENSE_P SENSE_N VREF OUT lantern_sense"]
    assert transient == "tran 2n 15.5u"
    with pytest.raises(fit.BenchError, match="marks"):
        fit.settle_step(SETTLE.replace("* ---- end of step\n", ""))
    with pytest.raises(fit.BenchError, match="tran"):
        fit.settle_step(SETTLE.replace("tran 2n 15.5u\n", ""))


def test_the_settle_bench_carries_its_step_marks():
    lines, transient = fit.settle_step((fit.BENCHES / "settle.sp").read_text())
    assert "Vsp sp 0 pwl(" in lines and "lantern_sense" in lines
    assert transient.startswith("tran ")


def test_model_step_sets_the_settling_conditions_of_the_limits():
    import tomllib
    limits = tomllib.loads((fit.ROOT / "signoff" / "lantern_sense.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "settling")
    deck = (fit.BENCHES / "model_step.sp").read_text()
    values = dict(re.findall(r"(?m)^\.param (\w+)\s*=\s*(\S+)", deck))
    assert float(values["out_step"]) == row["at"]["out_step"]
    assert float(values["settle_band"]) == row["at"]["settle_band"]


def test_printed_fails_on_missing_or_garbled_figures():
    assert fit.printed("op_out_v = 0.35\n", ["op_out_v"]) == {"op_out_v": 0.35}
    with pytest.raises(fit.BenchError):
        fit.printed("", ["op_out_v"])
    with pytest.raises(fit.BenchError):
        fit.printed("op_out_v = nan(ind)x\n", ["op_out_v"])
    with pytest.raises(fit.BenchError):
        fit.printed("op_out_v = 0.35\nop_out_v = 0.36\n", ["op_out_v"])


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

NETWORK = textwrap.dedent("""\
    .subckt ls_network SENSE_P SENSE_N VREF OUT INP INN VSS
    XR1A SENSE_P r1_1 VSS rppd w=2u l=192u
    .ends ls_network
    """)

FLAT = textwrap.dedent("""\
    * ls_amplifier, extracted
    .subckt ls_amplifier VDD VSS INP INN OUT EN
    X0 xgain_tail xgain_tail xgain_tail xgain_tail sg13_lv_pmos
    + w=10u l=0.5u
    X1 OUT gn VSS VSS sg13_lv_nmos w=1.3u l=0.5u
    .ends ls_amplifier
    """) + NETWORK

LEAF = textwrap.dedent("""\
    .subckt ls_gain VDD VSS INP INN VP1 VP2 VN2 VN1 VPF VNF GP GN CP CN
    X0 CN VN1 VSS VSS sg13_lv_nmos w=40u l=2u
    .ends ls_gain
    """) + NETWORK


def test_without_subcircuit_drops_that_definition_alone():
    text = fit.without_subcircuit(FLAT, "LS_AMPLIFIER")
    assert text == "* ls_amplifier, extracted\n" + NETWORK
    assert fit.defined(text) == {"ls_network"}
    assert fit.without_subcircuit(LEAF, "ls_amplifier") == LEAF


def test_flat_amplifier_gets_no_leaf_schematic():
    assert fit.missing_schematics(FLAT) == []
    assert fit.missing_schematics(FLAT.replace(NETWORK, "")) == [fit.ROOT / "ip" / "ls_network.spice"]


def test_leaf_netlist_gets_the_missing_schematics():
    assert [path.name for path in fit.missing_schematics(LEAF)] == [
        "ls_reference.spice", "ls_bias.spice", "ls_output.spice"]


def test_model_netlist_drops_the_flat_amplifier(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT)
    copy = fit.model_netlist(netlist, tmp_path)
    assert copy != netlist
    assert fit.defined(copy.read_text()) == {"ls_network"}
    netlist.write_text(LEAF)
    assert fit.model_netlist(netlist, tmp_path) == netlist


def expanded(text):
    return re.sub(r"(?m)^\.include (\S+)$", lambda found: Path(found.group(1)).read_text(), text)


@pytest.mark.parametrize("cells", [FLAT, LEAF])
def test_every_view_defines_ls_amplifier_once(tmp_path, cells):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    corner = fit.Corner(tmp_path, tmp_path / "header.spice", netlist)
    card = fit.model_card({"a0": 1e4})
    for netlists, amplifier in [(corner.netlists, corner.transistor_lines), (corner.model_netlists, card)]:
        text = "".join(path.read_text() for path in netlists) + expanded(amplifier)
        assert len(re.findall(r"(?im)^\.subckt\s+ls_amplifier\s", text)) == 1
        assert "ls_network" in fit.defined(text)
    assert corner.netlists[0] == netlist
    assert (corner.model_netlists[0] == netlist) == (cells == LEAF)
    assert (corner.transistor_lines == "") == (cells == FLAT)
