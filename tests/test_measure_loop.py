# ----------------------------------------------------------------------------
# test_measure_loop.py    phase margin on loops of known margin
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import loop, wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FREQUENCY = np.logspace(0, 9, 451)
F1 = 1e3
A0 = 1000.0


# ----------------------------------------------------------------------------
# Two-pole loops
# ----------------------------------------------------------------------------

def two_pole(frequency, a0, f2):
    return a0 / ((1 + 1j * frequency / F1) * (1 + 1j * frequency / f2))


def two_pole_margin(a0, f2):
    # |T| = 1 is a quadratic in the square of the crossover frequency
    b = 1 / F1**2 + 1 / f2**2
    c = 1 - a0**2
    a = 1 / (F1 * f2) ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossover / F1) + math.atan(crossover / f2))


def injections(gain, ratio):
    tv = gain * (1 + ratio) + ratio
    ti = gain * (1 + 1 / ratio) + 1 / ratio
    return tv, ti


def figures(gain, ratio=1.0):
    tv, ti = injections(gain, ratio)
    return dict(loop.margin(FREQUENCY, loop.loop_gain(tv, ti)))


POLES = [(0.7e6, 45), (1.5e6, 60), (4.0e6, 76)]
RATIOS = [0.01, 1.0, 30.0, 0.5 + 2j]


@pytest.mark.parametrize("f2, nominal", POLES)
@pytest.mark.parametrize("ratio", RATIOS)
def test_known_margin(f2, nominal, ratio):
    expected = two_pole_margin(A0, f2)
    assert abs(expected - nominal) < 1.5
    result = figures(two_pole(FREQUENCY, A0, f2), ratio)
    assert result["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert result["loop_gain_db"] == pytest.approx(60.0, abs=0.01)
    crossover = result["crossover_mhz"] * 1e6
    assert abs(two_pole(crossover, A0, f2)) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("f2", [f2 for f2, _ in POLES])
def test_gain_doubled_moves_margin(f2):
    result = figures(two_pole(FREQUENCY, 2 * A0, f2))
    assert result["pm_deg"] == pytest.approx(two_pole_margin(2 * A0, f2), abs=0.5)
    assert abs(result["pm_deg"] - two_pole_margin(A0, f2)) > 2


def test_lag135_near_second_pole():
    result = figures(two_pole(FREQUENCY, A0, 1.5e6))
    assert result["lag135_mhz"] == pytest.approx(lag135_frequency(1.5e6) / 1e6, rel=0.01)


def lag135_frequency(f2):
    # Bisection in log frequency on the sum of the two pole lags
    low, high = F1, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        lag = math.degrees(math.atan(middle / F1) + math.atan(middle / f2))
        low, high = (middle, high) if lag < 135 else (low, middle)
    return low


def three_pole(frequency, a0, f2, f3):
    return two_pole(frequency, a0, f2) / (1 + 1j * frequency / f3)


def three_pole_gain_margin(a0, f2, f3):
    # Bisection in log frequency for a lag of 180 degrees
    low, high = F1, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        lag = sum(math.degrees(math.atan(middle / f)) for f in (F1, f2, f3))
        low, high = (middle, high) if lag < 180 else (low, middle)
    return -20 * math.log10(abs(three_pole(low, a0, f2, f3))), low


@pytest.mark.parametrize("f3", [5e6, 20e6])
@pytest.mark.parametrize("ratio", [0.01, 1.0, 30.0])
def test_gain_margin_of_three_poles(f3, ratio):
    expected, frequency = three_pole_gain_margin(A0, 1.5e6, f3)
    result = figures(three_pole(FREQUENCY, A0, 1.5e6, f3), ratio)
    assert result["gain_margin_db"] == pytest.approx(expected, abs=0.1)
    assert result["lag180_mhz"] == pytest.approx(frequency / 1e6, rel=0.01)


def test_gain_margin_follows_the_gain():
    single = figures(three_pole(FREQUENCY, A0, 1.5e6, 20e6))
    double = figures(three_pole(FREQUENCY, 2 * A0, 1.5e6, 20e6))
    assert single["gain_margin_db"] - double["gain_margin_db"] == pytest.approx(6.02, abs=0.1)


def test_gain_margin_absent_on_two_poles():
    assert "gain_margin_db" not in figures(two_pole(FREQUENCY, A0, 1.5e6))


def test_lag135_absent_on_single_pole():
    result = figures(A0 / (1 + 1j * FREQUENCY / F1))
    assert "lag135_mhz" not in result
    assert result["pm_deg"] == pytest.approx(90, abs=0.5)


# ----------------------------------------------------------------------------
# Loops that must not give a number
# ----------------------------------------------------------------------------

def test_swapped_sign_raises():
    with pytest.raises(wrdata.DataError, match="phase"):
        figures(-two_pole(FREQUENCY, A0, 1.5e6), 0.3)


def test_low_gain_raises():
    with pytest.raises(wrdata.DataError, match="not above 1"):
        figures(two_pole(FREQUENCY, 0.8, 1.5e6))


def test_no_crossing_raises():
    with pytest.raises(wrdata.DataError, match="never falls below 1"):
        figures(two_pole(FREQUENCY[:200], A0, 1.5e6))


def single_pole_feedback(frequency, pole_hz, low=2 / 3):
    return low / (1 + 1j * frequency / pole_hz) + 0j


def write_loop(path, gain, ratio=0.3, feedback=None):
    tv, ti = injections(gain, ratio)
    if feedback is None:
        feedback = single_pole_feedback(FREQUENCY, 30e6)
    wrdata.write(path, {"frequency": FREQUENCY, "tv": tv, "ti": ti, "fb": feedback})


def test_cli_prints_figures(tmp_path, capsys):
    write_loop(tmp_path / "loop.txt", two_pole(FREQUENCY, A0, 1.5e6))
    assert loop.main([str(tmp_path / "loop.txt")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in out] == [
        "pm_deg", "crossover_mhz", "loop_gain_db", "lag135_mhz",
        "inn_pole_mhz", "inn_pole_ratio", "feedback_lag_deg"]


# ----------------------------------------------------------------------------
# Feedback pole at INN
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pole_hz", [3e6, 12e6, 30e6])
@pytest.mark.parametrize("low", [2 / 3, -0.4])
def test_feedback_pole_known(pole_hz, low):
    crossover_hz = 3.5e6
    figures = dict(loop.feedback_pole(FREQUENCY, single_pole_feedback(FREQUENCY, pole_hz, low),
                                      crossover_hz))
    assert figures["inn_pole_mhz"] == pytest.approx(pole_hz / 1e6, rel=0.01)
    assert figures["inn_pole_ratio"] == pytest.approx(pole_hz / crossover_hz, rel=0.01)
    lag = math.degrees(math.atan(crossover_hz / pole_hz))
    assert figures["feedback_lag_deg"] == pytest.approx(lag, abs=0.2)


def test_feedback_pole_doubled_is_seen():
    single = dict(loop.feedback_pole(FREQUENCY, single_pole_feedback(FREQUENCY, 12e6), 3.5e6))
    double = dict(loop.feedback_pole(FREQUENCY, single_pole_feedback(FREQUENCY, 24e6), 3.5e6))
    assert double["inn_pole_mhz"] / single["inn_pole_mhz"] == pytest.approx(2.0, rel=0.01)
    assert single["feedback_lag_deg"] > 1.8 * double["feedback_lag_deg"]


def test_feedback_without_pole_raises():
    with pytest.raises(wrdata.DataError, match="never falls by 3 dB"):
        loop.feedback_pole(FREQUENCY, np.full(len(FREQUENCY), 0.5 + 0j), 3.5e6)


def test_cli_reads_the_feedback_column(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    write_loop(path, two_pole(FREQUENCY, A0, 1.5e6), feedback=single_pole_feedback(FREQUENCY, 8e6))
    assert loop.main([str(path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["inn_pole_mhz"]) == pytest.approx(8.0, rel=0.01)


def garble(text, kind):
    lines = [line.split() for line in text.splitlines()]
    if kind == "real tv":
        lines[0][2] = "tx"
    elif kind == "no ti":
        lines = [fields[:-4] + fields[-2:] for fields in lines]
    elif kind == "no fb":
        lines = [fields[:-2] for fields in lines]
    elif kind == "short row":
        lines[40] = lines[40][:-1]
    else:
        lines[40][2] = kind
    return "\n".join(" ".join(fields) for fields in lines) + "\n"


@pytest.mark.parametrize("kind", ["real tv", "no ti", "no fb", "short row", "nan", "inf", "-x-"])
def test_garbled_input_fails(tmp_path, capsys, kind):
    path = tmp_path / "loop.txt"
    write_loop(path, two_pole(FREQUENCY, A0, 1.5e6))
    path.write_text(garble(path.read_text(), kind))
    assert loop.main([str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1


def test_swapped_sign_cli_fails(tmp_path, capsys):
    write_loop(tmp_path / "loop.txt", -two_pole(FREQUENCY, A0, 1.5e6))
    assert loop.main([str(tmp_path / "loop.txt")]) != 0
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------------
# Deck run through ngspice
# ----------------------------------------------------------------------------

SUFFIX = {"k": 1e3, "n": 1e-9, "p": 1e-12}


def deck_elements(deck):
    elements = {}
    for line in deck.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "erc":
            value = fields[-1]
            scale = SUFFIX.get(value[-1], 1.0)
            elements[fields[0]] = float(value.rstrip("knp")) * scale
    return elements


def deck_feedback(frequency, value):
    # Return ratio of the divider rf1, rf2 with cfb across rf2
    s = 2j * math.pi * frequency
    lower = value["rf2"] / (1 + s * value["rf2"] * value["cfb"])
    return lower / (value["rf1"] + lower), value["rf1"] + lower


def deck_gain(frequency, value):
    # Return ratio of e1, with the load and divider on node no behind rout
    s = 2j * math.pi * frequency
    feedback, divider = deck_feedback(frequency, value)
    load = 1 / (1 / value["rl"] + s * value["cl"] + 1 / divider)
    poles = (1 + s * value["r1"] * value["c1"]) * (1 + s * value["r2"] * value["c2"])
    return value["e1"] / poles * load / (load + value["rout"]) * feedback


def deck_margin(elements):
    low, high = 1.0, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(deck_gain(middle, elements)) > 1 else (low, middle)
    return 180 + math.degrees(np.angle(deck_gain(low, elements)))


def test_ngspice_loop_deck(tmp_path):
    # a missing ngspice fails here rather than skipping
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the loop deck cannot run"
    deck = CASES / "loop_ideal.cir"
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)

    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, "-m", "measure.loop"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, check=True)
    result = {name: float(value) for name, value in
              (line.split(" = ") for line in run.stdout.splitlines())}

    elements = deck_elements(deck)
    expected = deck_margin(elements)
    assert 55 < expected < 70
    assert result["pm_deg"] == pytest.approx(expected, abs=0.5)

    # feedback pole of rf1 parallel with rf2 against cfb
    parallel = elements["rf1"] * elements["rf2"] / (elements["rf1"] + elements["rf2"])
    pole_hz = 1 / (2 * math.pi * parallel * elements["cfb"])
    assert result["inn_pole_mhz"] == pytest.approx(pole_hz / 1e6, rel=0.02)
    crossover_hz = result["crossover_mhz"] * 1e6
    lag = -math.degrees(np.angle(deck_feedback(crossover_hz, elements)[0]))
    assert result["feedback_lag_deg"] == pytest.approx(lag, abs=0.3)


def test_sweep_starting_above_the_dominant_pole():
    # The first point already lags by 5.7 degrees; the margin must not grow
    # by that much.
    frequency = np.logspace(2, 9, 351)
    tv, ti = injections(two_pole(frequency, A0, 1.5e6), 1.0)
    result = dict(loop.margin(frequency, loop.loop_gain(tv, ti)))
    assert result["pm_deg"] == pytest.approx(two_pole_margin(A0, 1.5e6), abs=0.5)
