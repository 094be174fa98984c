# ----------------------------------------------------------------------------
# test_measure_enable.py    enable and mode-change figures on synthetic records
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import enable, mode, wrdata

STEP = 2e-9
EDGE_AT = 2e-6
STOP = 16e-6
BAND = 1e-3
IDEAL = 0.65
EN_LOW = 0.36
EN_HIGH = 0.84


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def record(delay, tau, start=0.0, final=IDEAL, edge_at=EDGE_AT):
    """EN steps up at edge_at; OUT holds start until edge_at + delay, then
    approaches final exponentially."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    en = np.where(time < edge_at, EN_LOW, EN_HIGH)
    out = np.full_like(time, start)
    after = time >= edge_at + delay
    out[after] = final + (start - final) * np.exp(-(time[after] - edge_at - delay) / tau)
    return time, out, en


def expected_us(delay, tau, start=0.0, final=IDEAL):
    return (delay + tau * math.log(abs(final - start) / BAND)) * 1e6


def figures(time, out, en, edge_at=EDGE_AT, ideal=IDEAL):
    return dict(enable.enable(time, {"enable": (out, en, edge_at)}, ideal))


def test_known_settling():
    result = figures(*record(0.5e-6, 0.2e-6))
    assert result["enable_us"] == pytest.approx(expected_us(0.5e-6, 0.2e-6), abs=5e-3)
    assert result["enable_edge_us"] == pytest.approx(2.0)
    assert result["enable_excursion_mv"] == pytest.approx(650.0, rel=1e-3)
    assert result["enable_final_error_mv"] < 1e-6
    assert "enable_note" not in result


def test_factor_of_two_in_time_constant_is_seen():
    slow = figures(*record(0.5e-6, 0.4e-6))["enable_us"]
    fast = figures(*record(0.5e-6, 0.2e-6))["enable_us"]
    assert slow - fast == pytest.approx(0.2 * math.log(650), abs=5e-3)


def test_falling_output_is_timed_too():
    result = figures(*record(0.3e-6, 0.2e-6, start=0.9))
    assert result["enable_us"] == pytest.approx(expected_us(0.3e-6, 0.2e-6, start=0.9), abs=5e-3)


def test_dead_amplifier_takes_the_whole_window():
    # OUT stays on the network near 0 V, which settles at once but is not
    # the enabled output
    time, out, en = record(0.0, 0.05e-6, final=0.002)
    result = figures(time, out, en)
    assert result["enable_us"] == pytest.approx((STOP - EDGE_AT) * 1e6, abs=5e-3)
    assert result["enable_final_error_mv"] == pytest.approx(648.0, rel=1e-3)
    assert "from the ideal output" in result["enable_note"]


def test_end_value_just_inside_tolerance_is_accepted():
    result = figures(*record(0.5e-6, 0.2e-6, final=IDEAL + 9e-3))
    assert "enable_note" not in result
    assert result["enable_final_error_mv"] == pytest.approx(9.0, rel=1e-3)


def test_output_still_moving_at_the_end():
    result = figures(*record(0.5e-6, 6e-6))
    assert result["enable_us"] == pytest.approx((STOP - EDGE_AT) * 1e6, abs=5e-3)
    assert "enable_note" in result


def test_output_that_never_leaves_the_band():
    time, out, en = record(0.0, 0.1e-6, start=IDEAL - 0.5e-3)
    result = figures(time, out, en)
    assert result["enable_us"] == 0.0
    assert "stays within" in result["enable_note"]


@pytest.mark.parametrize("edge_at", [0.0, STOP + 1e-6])
def test_edge_outside_the_data_fails(edge_at):
    with pytest.raises(wrdata.DataError):
        figures(*record(0.5e-6, 0.2e-6), edge_at=edge_at)


def test_en_that_does_not_rise_fails():
    time, out, en = record(0.5e-6, 0.2e-6)
    with pytest.raises(wrdata.DataError):
        figures(time, out, en[::-1].copy())


def test_time_running_backwards_fails():
    time, out, en = record(0.5e-6, 0.2e-6)
    time[10], time[11] = time[11], time[10]
    with pytest.raises(wrdata.DataError):
        figures(time, out, en)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def write_enable(path, time, out, en, edge_at=EDGE_AT):
    wrdata.write(path, {"time": time, "out": out, "en": en,
                        "edge": np.full_like(time, edge_at), "ideal": np.full_like(time, IDEAL)})


def test_enable_file(tmp_path):
    path = tmp_path / "enable.txt"
    write_enable(path, *record(0.5e-6, 0.2e-6))
    result = dict(enable.measure(wrdata.read(path)))
    assert result["enable_us"] == pytest.approx(expected_us(0.5e-6, 0.2e-6), abs=5e-3)


@pytest.mark.parametrize("drop", ["out", "en", "edge", "ideal"])
def test_enable_file_missing_column_fails(tmp_path, drop):
    time, out, en = record(0.5e-6, 0.2e-6)
    data = {"time": time, "out": out, "en": en,
            "edge": np.full_like(time, EDGE_AT), "ideal": np.full_like(time, IDEAL)}
    del data[drop]
    path = tmp_path / "enable.txt"
    wrdata.write(path, data)
    with pytest.raises(wrdata.DataError):
        enable.measure(wrdata.read(path))


def test_enable_command_fails_on_garbled_file(tmp_path, capsys):
    path = tmp_path / "enable.txt"
    path.write_text("time out en edge ideal\n0 0.1 0.3 2e-6\n")
    assert enable.main([str(path)]) == 1
    assert capsys.readouterr().out == ""


def mode_data(taus):
    data = {}
    for name, tau in zip(mode.CASES, taus):
        time, out, en = record(0.2e-6, tau)
        data |= {f"out_{name}": out, f"en_{name}": en, f"edge_{name}": np.full_like(time, EDGE_AT)}
    return {"time": time, **data, "ideal": np.full_like(time, IDEAL)}


@pytest.mark.parametrize("taus, worst", [
    ((0.1e-6, 0.3e-6, 0.2e-6), "long_pulse"),
    ((0.3e-6, 0.1e-6, 0.2e-6), "short_pulse"),
])
def test_mode_takes_the_worse_pulse(tmp_path, taus, worst):
    path = tmp_path / "mode.txt"
    wrdata.write(path, mode_data(taus))
    result = dict(mode.measure(wrdata.read(path)))
    assert result["pulse_us"] == pytest.approx(result[f"{worst}_us"])
    assert result["pulse_us"] == pytest.approx(expected_us(0.2e-6, 0.3e-6), abs=5e-3)
    assert result["ramp_us"] == pytest.approx(expected_us(0.2e-6, 0.2e-6), abs=5e-3)


def test_mode_missing_case_fails(tmp_path):
    data = mode_data((0.1e-6, 0.3e-6, 0.2e-6))
    del data["out_ramp"]
    path = tmp_path / "mode.txt"
    wrdata.write(path, data)
    with pytest.raises(wrdata.DataError):
        mode.measure(wrdata.read(path))
