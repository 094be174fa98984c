# ----------------------------------------------------------------------------
# test_measure_transfer.py    transfer error on synthetic staircases
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import transfer, wrdata

STEP = 1e-7
HOLD = 20e-6
VREF = 0.6

# Sense and ground levels (V), held in turn after a lead level. The fourth
# level moves SENSE_N alone.
LEVELS = [(0.0, 0.0), (0.5, 0.0), (1.0, 0.1), (1.1, 0.0), (2.0, 0.2), (0.2, 0.0)]


# ----------------------------------------------------------------------------
# Staircases
# ----------------------------------------------------------------------------

def staircase(errors, sign=-1.0):
    """Out follows VREF + (sp + sign sn)/2 plus half the planted error."""
    count = len(LEVELS)
    time = np.arange(0, HOLD * count, STEP)
    index = np.minimum((time / HOLD).astype(int), count - 1)
    sense = np.array([level[0] for level in LEVELS])[index]
    ground = np.array([level[1] for level in LEVELS])[index]
    planted = np.array([0.0] + list(errors))[index]
    sp = sense + ground
    sn = ground
    out = VREF + (sp + sign * sn) / 2 + planted / 2

    # A glitch after every edge, to show that only the end of a level counts
    after_edge = (time % HOLD < 1e-6) & (time > HOLD / 2)
    out[after_edge] += 0.3
    return out, sp, sn, np.full_like(time, VREF), time


def run(errors, errmax=0.020, sign=-1.0):
    out, sp, sn, vref, _ = staircase(errors, sign)
    return dict(transfer.transfer(out, sp, sn, vref, errmax))


def test_planted_errors():
    errors = [3e-3, -5e-3, 2e-3, -1e-3, 0.0]
    result = run(errors)
    for number, error in enumerate(errors, start=1):
        assert result[f"error_{number}_mv"] == pytest.approx(error * 1e3, abs=1e-6)
    assert result["error_mv"] == pytest.approx(5.0)
    assert result["worst_sense_v"] == pytest.approx(1.0)
    assert result["worst_ground_mv"] == pytest.approx(100.0)
    assert result["within"] == 1
    assert "error_6_mv" not in result


@pytest.mark.parametrize("errors, sense, ground", [
    ([-9e-3, 1e-3, 2e-3, -1e-3, 3e-3], 0.5, 0.0),
    ([1e-3, 1e-3, 2e-3, -1e-3, 9e-3], 0.2, 0.0),
])
def test_worst_first_and_last(errors, sense, ground):
    result = run(errors)
    assert result["error_mv"] == pytest.approx(9.0)
    assert result["worst_sense_v"] == pytest.approx(sense)
    assert result["worst_ground_mv"] == pytest.approx(ground)


def test_doubled_error_is_caught():
    errors = [3e-3, -5e-3, 2e-3, -1e-3, 0.0]
    assert run(errors, errmax=0.008)["within"] == 1
    doubled = run([2 * error for error in errors], errmax=0.008)
    assert doubled["error_mv"] == pytest.approx(10.0)
    assert doubled["within"] == 0


def test_swapped_ground_sign_is_caught():
    result = run([0.0] * 5, sign=1.0)
    for number, (_, ground) in enumerate(LEVELS[1:], start=1):
        assert result[f"error_{number}_mv"] == pytest.approx(2 * ground * 1e3, abs=1e-6)
    assert result["error_mv"] == pytest.approx(400.0)
    assert result["worst_ground_mv"] == pytest.approx(200.0)
    assert result["within"] == 0


def test_no_edge_raises():
    out, sp, sn, vref, _ = staircase([0.0] * 5)
    with pytest.raises(wrdata.DataError, match="no edge"):
        transfer.transfer(out, np.full_like(sp, 1.0), np.zeros_like(sn), vref, 0.020)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def write_staircase(path, errors):
    out, sp, sn, vref, time = staircase(errors)
    wrdata.write(path, {"time": time, "out": out, "sp": sp, "sn": sn, "vref": vref,
                        "errmax": np.full_like(time, 0.020)})


def test_cli_prints_figures(tmp_path, capsys):
    write_staircase(tmp_path / "transfer.txt", [3e-3, -5e-3, 2e-3, -1e-3, 0.0])
    assert transfer.main([str(tmp_path / "transfer.txt")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1] == "error_2_mv = -5"
    assert out[-4:] == ["error_mv = 5", "worst_sense_v = 1", "worst_ground_mv = 100",
                        "within = 1"]


@pytest.mark.parametrize("kind", ["no errmax", "varying errmax", "short row", "inf", "word"])
def test_garbled_input_fails(tmp_path, capsys, kind):
    path = tmp_path / "transfer.txt"
    write_staircase(path, [0.0] * 5)
    lines = [line.split() for line in path.read_text().splitlines()]
    if kind == "no errmax":
        lines = [fields[:-1] for fields in lines]
    elif kind == "varying errmax":
        lines[300][5] = "0.1"
    elif kind == "short row":
        lines[300] = lines[300][:-1]
    else:
        lines[300][1] = kind
    path.write_text("\n".join(" ".join(fields) for fields in lines) + "\n")

    assert transfer.main([str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1


def test_level_is_read_before_the_next_ramp():
    # Sources ramp over 20 samples and out lags them, as in a simulation
    # with 20 ns edges; a level read on the first ramp sample would carry a
    # part of the next step as error.
    time = np.arange(0, 60e-6, 1e-9)
    sp = np.interp(time, [0, 20e-6, 20.02e-6, 40e-6, 40.02e-6], [0.6, 0.6, 0.7, 0.7, 0.8])
    sn = np.zeros_like(time)
    vref = np.full_like(time, 0.1)
    out = vref + np.interp(time - 0.5e-6, [0, 20e-6, 20.02e-6, 40e-6, 40.02e-6], [0.3, 0.3, 0.35, 0.35, 0.4])
    figures = dict(transfer.transfer(out, sp, sn, vref, 0.020))
    assert figures["error_mv"] < 1e-6
