# ----------------------------------------------------------------------------
# test_measure_lc.py    current channel measures on synthetic records
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import (lc_clock_stop, lc_cm_step, lc_over_range, lc_ripple, lc_settle, lc_startup,
                     lc_step, lc_transfer, wrdata)

PERIOD = 2e-6
PHASE = 0.3e-6
VDD = 1.2


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def grid(stop, step=5e-9):
    """A time grid with unequal steps, denser in every other microsecond."""
    coarse = np.arange(0, stop, step)
    fine = np.arange(0, stop, step / 3)
    fine = fine[(fine // 1e-6) % 2 == 1]
    return np.unique(np.concatenate((coarse, fine, [stop])))


def chop(time):
    return np.where(((time - PHASE) % PERIOD) < PERIOD / 2, VDD, 0.0)


def triangle(time, peak):
    """Zero-mean triangle locked to CHOP, peak to peak 2 peak."""
    phase = ((time - PHASE) % PERIOD) / PERIOD
    return peak * (4 * np.abs(phase - 0.5) - 1)


def staircase(time, levels, lead, dwell):
    values = np.full_like(time, levels[0])
    for number, level in enumerate(levels[1:]):
        values[time >= lead + number * dwell] = level
    return values


def settling(time, stimulus, gain, tau, start):
    """First-order response of gain x stimulus, starting from start."""
    out = np.full_like(time, start)
    target = start
    edges = np.nonzero(np.diff(stimulus) != 0)[0] + 1
    bounds = list(edges) + [len(time)]
    for first, last in zip(bounds[:-1], bounds[1:]):
        origin = out[first - 1]
        target = gain * stimulus[first]
        elapsed = time[first:last] - time[first - 1]
        out[first:last] = target + (origin - target) * np.exp(-elapsed / tau)
    return out


def expected_settle(size, tau, band):
    """Settling of the one-period mean of a first-order step, once the
    averaging window has left the edge."""
    scale = size * tau / PERIOD * (math.exp(PERIOD / tau) - 1)
    return tau * math.log(scale / band)


# ----------------------------------------------------------------------------
# Sliding mean
# ----------------------------------------------------------------------------

def test_sliding_mean_removes_locked_ripple():
    time = grid(20e-6)
    ends, means = lc_settle.sliding_mean(time, 0.3 + triangle(time, 0.01), PERIOD)
    assert np.max(np.abs(means - 0.3)) < 2e-6


def test_sliding_mean_of_a_half_period_is_not_whole():
    time = grid(20e-6)
    _, means = lc_settle.sliding_mean(time, 0.3 + triangle(time, 0.01), PERIOD / 2)
    assert np.max(np.abs(means - 0.3)) > 1e-3


def test_period_found_from_chop():
    time = grid(20e-6)
    edges = lc_settle.chop_edges(time, chop(time))
    assert lc_settle.chop_period(edges) == pytest.approx(PERIOD, rel=1e-3)
    assert edges[0] == pytest.approx(PHASE, abs=5e-9)


def test_chop_that_never_toggles_fails():
    time = grid(10e-6)
    with pytest.raises(wrdata.DataError):
        lc_settle.chop_edges(time, np.zeros_like(time))


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------

LEVELS = [-1e-3, 0, 5e-3, 10e-3, 15e-3, 20e-3, 21e-3]


def transfer_record(errors_uv, ripple=5e-3):
    time = grid(74e-6)
    shunt = staircase(time, LEVELS, 14e-6, 10e-6)
    expect = 0.1 + 25 * shunt
    offset = staircase(time, [25 * e * 1e-6 for e in errors_uv], 14e-6, 10e-6)
    out = expect + offset + triangle(time, ripple)
    return {"time": time, "out": out, "expect": expect, "chop": chop(time),
            "errmax": np.full_like(time, 100e-6)}


def test_transfer_reads_worst_level():
    errors = [10, -20, 30, -80, 40, 5, 0]
    figures = dict(lc_transfer.measure(transfer_record(errors)))
    assert figures["error_uv"] == pytest.approx(80, abs=0.5)
    assert figures["worst_out_v"] == pytest.approx(0.1 + 25 * 10e-3, abs=1e-6)
    assert figures["error_4_uv"] == pytest.approx(-80, abs=0.5)
    assert figures["within"] == 1
    assert figures["ripple_mv"] == pytest.approx(10, rel=0.01)


def test_transfer_worst_in_either_order():
    first = dict(lc_transfer.measure(transfer_record([120, 0, 0, 0, 0, 0, 50])))
    last = dict(lc_transfer.measure(transfer_record([50, 0, 0, 0, 0, 0, -120])))
    assert first["error_uv"] == pytest.approx(120, abs=0.5)
    assert last["error_uv"] == pytest.approx(120, abs=0.5)
    assert first["within"] == 0 and last["within"] == 0


def test_transfer_reads_last_whole_periods():
    figures = dict(lc_transfer.measure(transfer_record([0] * 7)))
    # level 2 ends at 24 us, so its last two whole periods run from 18.3 to 22.3 us
    assert figures["read_2_us"] == pytest.approx(18.3, abs=0.01)
    assert figures["read_periods"] == 2


def test_transfer_missing_column_fails():
    record = transfer_record([0] * 7)
    del record["chop"]
    with pytest.raises(wrdata.DataError):
        lc_transfer.measure(record)


def test_transfer_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "lc_transfer.txt"
    path.write_text("time out expect chop errmax\n0 0.1 0.1 x 1e-4\n")
    assert lc_transfer.main([str(path)]) == 1
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def step_record(tau_rise, tau_fall, band=0.5e-3):
    time = grid(70e-6)
    shunt = staircase(time, [0, 20e-3, 0], 20e-6, 25e-6)
    out = 0.1 + settling(time, shunt, 25, tau_rise, 0.0)
    fall = time >= 45e-6
    origin = np.interp(45e-6, time, out)
    out[fall] = 0.1 + (origin - 0.1) * np.exp(-(time[fall] - 45e-6) / tau_fall)
    out = out + triangle(time, 3e-3)
    return {"time": time, "out": out, "shunt": shunt, "chop": chop(time),
            "band": np.full_like(time, band)}


def test_step_settling_matches_first_order():
    figures = dict(lc_step.measure(step_record(1.5e-6, 1.0e-6)))
    assert figures["settle_rise_us"] == pytest.approx(expected_settle(0.5, 1.5e-6, 0.5e-3) * 1e6,
                                                      abs=0.05)
    assert figures["settle_fall_us"] == pytest.approx(expected_settle(0.5, 1.0e-6, 0.5e-3) * 1e6,
                                                      abs=0.05)
    assert figures["settle_us"] == figures["settle_rise_us"]


def test_step_worst_in_either_order():
    slow_fall = dict(lc_step.measure(step_record(1.0e-6, 1.5e-6)))
    assert slow_fall["settle_us"] == slow_fall["settle_fall_us"]
    assert slow_fall["settle_fall_us"] > slow_fall["settle_rise_us"]


def test_step_never_settled_reads_the_rest_of_the_record():
    figures = dict(lc_step.measure(step_record(30e-6, 1e-6)))
    # a mean still outside its band reads the whole 25 us to the next edge
    assert figures["settle_rise_us"] >= 20


def test_over_range_reads_the_return_only():
    record = step_record(3e-6, 1.2e-6)
    figures = dict(lc_over_range.measure(record))
    assert figures["return_at_us"] == pytest.approx(45, abs=0.01)
    assert figures["recovery_us"] == pytest.approx(expected_settle(0.5, 1.2e-6, 0.5e-3) * 1e6,
                                                   abs=0.05)


# ----------------------------------------------------------------------------
# Common-mode step
# ----------------------------------------------------------------------------

def test_cm_step_excursion():
    time = grid(60e-6)
    common_mode = staircase(time, [0.5, 0.6, 0.5], 20e-6, 20e-6)
    bump = np.where(time > 20e-6, 2e-3 * np.exp(-(time - 20e-6) / 2e-6), 0)
    dip = np.where(time > 40e-6, -3e-3 * np.exp(-(time - 40e-6) / 2e-6), 0)
    out = 0.35 + bump + dip + triangle(time, 5e-3)
    data = {"time": time, "out": out, "cm": common_mode, "chop": chop(time)}
    figures = dict(lc_cm_step.measure(data))
    expected = 3e-3 * 2e-6 / PERIOD * (1 - math.exp(-PERIOD / 2e-6))
    assert figures["excursion_mv"] == pytest.approx(expected * 1e3, rel=0.02)
    assert figures["worst_at_us"] == pytest.approx(42, abs=0.05)
    assert figures["before_v"] == pytest.approx(0.35, abs=1e-6)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def startup_record(bias, tau):
    time = grid(80e-6)
    out = np.where(time > 15e-6, 0.35 - 0.25 * np.exp(-(time - 15e-6) / tau), 0.1)
    return {"time": time, "band": np.full_like(time, 0.5e-3),
            "out": out + triangle(time, 2e-3), "ref": np.where(time < bias, 2e-6, 4.7e-6),
            "chop": chop(time)}


def test_startup_later_of_bias_and_output():
    expected = 15e-6 + expected_settle(0.25, 2e-6, 0.5e-3)
    late_bias = dict(lc_startup.measure(startup_record(30e-6, 2e-6)))
    assert late_bias["bias_us"] == pytest.approx(30, abs=0.01)
    assert late_bias["out_us"] == pytest.approx(expected * 1e6, abs=0.05)
    assert late_bias["startup_us"] == late_bias["bias_us"]
    early_bias = dict(lc_startup.measure(startup_record(12e-6, 2e-6)))
    assert early_bias["startup_us"] == pytest.approx(expected * 1e6, abs=0.05)


def test_startup_unsettled_bias_fails():
    data = startup_record(12e-6, 1e-6)
    data["ref"] = np.where(data["time"] > 78e-6, 4e-6, 4.7e-6)
    with pytest.raises(wrdata.DataError):
        lc_startup.measure(data)


def test_startup_unsettled_output_fails():
    with pytest.raises(wrdata.DataError):
        lc_startup.measure(startup_record(12e-6, 40e-6))


def test_transfer_running_gain():
    record = transfer_record([0] * 7)
    gain = 10 ** (88 / 20)
    ripple = 1e-3 * np.sin(2 * np.pi * (record["time"] - PHASE) / PERIOD)
    record["vd"] = (record["out"] - 0.3) / gain + ripple
    figures = dict(lc_transfer.measure(record))
    assert figures["aol_running_db"] == pytest.approx(88, abs=0.05)


# ----------------------------------------------------------------------------
# Ripple
# ----------------------------------------------------------------------------

def test_ripple_over_the_last_whole_periods():
    time = grid(30e-6)
    early = np.where(time < 20e-6, 0.05 * np.sin(2 * np.pi * time / 0.3e-6), 0)
    out = 0.35 + triangle(time, 0.8e-3) + early
    figures = dict(lc_ripple.measure({"time": time, "out": out, "chop": chop(time)}))
    assert figures["ripple_mv"] == pytest.approx(1.6, rel=0.01)
    assert figures["mean_v"] == pytest.approx(0.35, abs=1e-6)
    assert figures["read_from_us"] == pytest.approx(24.3, abs=0.01)


# ----------------------------------------------------------------------------
# Clock stop
# ----------------------------------------------------------------------------

def stop_record(stop, level, phase, hold_after=0.45e-6, error_uv=30):
    time = grid(30e-6)
    running = time < stop
    clock = np.where(running, np.where((time % 250e-9) < 125e-9, VDD, 0.0), level * VDD)
    chop_line = np.where(running, chop(time), chop(np.array([stop]))[0])
    held = time >= stop + hold_after
    straight = held | (chop_line < VDD / 2)
    data = {"time": time, "clk": clock, "chop": chop_line,
            "stop": np.full_like(time, stop), "level": np.full_like(time, level),
            "phase": np.full_like(time, phase), "vdd": np.full_like(time, VDD),
            "expect": np.full_like(time, 0.35),
            "out": 0.35 + 25 * error_uv * 1e-6 + np.where(held, 0, triangle(time, 1e-3))}
    for name in ("s1", "s2", "s3"):
        data[name] = np.where(straight, VDD, 0.0)
    for name in ("x1", "x2", "x3"):
        data[name] = np.where(straight, 0.0, VDD)
    data["rh"] = np.where(held | ~running, VDD, 0.0)
    return data


def test_clock_stop_crossed_high():
    # CHOP (PHASE 0.3 us) is high from 20.3 to 21.3 us; CLK high in the first 125 ns
    figures = dict(lc_clock_stop.measure(stop_record(20.0625e-6 + 0.5e-6, 1, 1)))
    assert figures["stopped_crossed"] == 1 and figures["stopped_high"] == 1
    assert figures["hold_us"] == pytest.approx(0.45, abs=0.01)
    assert figures["error_mv"] == pytest.approx(0.03, abs=1e-4)
    assert figures["swing_mv"] == pytest.approx(0, abs=1e-9)


def test_clock_stop_wrong_phase_fails():
    with pytest.raises(wrdata.DataError):
        lc_clock_stop.measure(stop_record(21.5625e-6, 1, 1))


def test_clock_stop_wrong_level_fails():
    with pytest.raises(wrdata.DataError):
        lc_clock_stop.measure(stop_record(20.5625e-6, 0, 1))


def test_clock_stop_never_held_fails():
    with pytest.raises(wrdata.DataError):
        lc_clock_stop.measure(stop_record(20.5625e-6, 1, 1, hold_after=20e-6))


def test_ends_levels_split_by_common_mode():
    time = grid(56e-6)
    shunt = staircase(time, [0, 20e-3, 20e-3, 0], 20e-6, 12e-6)
    common_mode = staircase(time, [0.5, 0.5, 1.15, 1.15], 20e-6, 12e-6)
    expect = 0.1 + 25 * shunt
    offset = staircase(time, [25 * e * 1e-6 for e in (5, -60, 90, 10)], 20e-6, 12e-6)
    data = {"time": time, "out": expect + offset + triangle(time, 2e-3), "expect": expect,
            "cm": common_mode, "chop": chop(time), "errmax": np.full_like(time, 100e-6)}
    figures = dict(lc_transfer.measure(data))
    assert figures["error_3_uv"] == pytest.approx(90, abs=0.5)
    assert figures["error_uv"] == pytest.approx(90, abs=0.5)
    assert "error_5_uv" not in figures
    assert figures["within"] == 1
