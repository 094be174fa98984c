# ----------------------------------------------------------------------------
# test_measure_settle.py    settling time on synthetic step trains
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import settle, wrdata

STEP = 1e-8
BAND = 1e-3


# ----------------------------------------------------------------------------
# Step trains
# ----------------------------------------------------------------------------

def train(levels, taus, hold=50e-6, lead=10e-6):
    """Ideal steps at lead, lead + hold, ... with a first-order output."""
    time = np.arange(0, lead + hold * (len(levels) - 1) + 1e-12, STEP)
    stim = np.full_like(time, levels[0])
    out = np.full_like(time, levels[0])
    for number, (level, tau) in enumerate(zip(levels[1:], taus)):
        edge = lead + number * hold
        after = time > edge + STEP / 2
        stim[after] = level
        start = np.interp(edge, time, out)
        elapsed = time[after] - edge
        out[after] = level + (start - level) * np.exp(-elapsed / tau)
    return time, out, stim


def run(time, out, stim):
    return dict(settle.settle(time, out, stim, BAND))


def expected_us(step, tau):
    return tau * math.log(abs(step) / BAND) * 1e6


def test_exponential_edges():
    result = run(*train([0.0, 1.0, 0.5], [1e-6, 2e-6]))
    assert result["settle_1_rise_us"] == pytest.approx(expected_us(1.0, 1e-6), rel=0.01)
    assert result["settle_2_fall_us"] == pytest.approx(expected_us(0.5, 2e-6), rel=0.01)
    assert result["settle_us"] == result["settle_2_fall_us"]
    assert "settle_note" not in result


@pytest.mark.parametrize("levels, taus, worst", [
    ([0.0, 1.0, 0.0], [3e-6, 1e-6], "settle_1_rise_us"),
    ([0.0, 1.0, 0.0], [1e-6, 3e-6], "settle_2_fall_us"),
    ([1.0, 0.0, 1.0], [3e-6, 1e-6], "settle_1_fall_us"),
    ([1.0, 0.0, 1.0], [1e-6, 3e-6], "settle_2_rise_us"),
])
def test_worst_edge_found_either_way(levels, taus, worst):
    result = run(*train(levels, taus))
    assert result["settle_us"] == result[worst]
    assert result[worst] == pytest.approx(expected_us(1.0, 3e-6), rel=0.01)


def test_tau_doubled_is_caught():
    result = run(*train([0.0, 1.0], [2e-6]))
    assert result["settle_us"] == pytest.approx(2 * expected_us(1.0, 1e-6), rel=0.01)
    assert result["settle_us"] > 1.5 * expected_us(1.0, 1e-6)


def test_swapped_direction_swaps_names():
    time, out, stim = train([0.0, 1.0, 0.0], [1e-6, 2e-6])
    swapped = run(time, -out, -stim)
    assert list(swapped)[:2] == ["settle_1_fall_us", "settle_2_rise_us"]
    assert swapped["settle_1_fall_us"] == pytest.approx(expected_us(1.0, 1e-6), rel=0.01)


def test_slew_then_exponential():
    # Stim ramps over 50 ns, out slews at 1 V/us to 0.2 V short of its
    # final value and then settles with a 0.5 us time constant
    time = np.arange(0, 40e-6, STEP)
    edge = 5e-6
    stim = np.clip((time - edge) / 50e-9, 0.0, 1.0)
    elapsed = time - edge
    slew = np.clip(elapsed / 1e-6, 0.0, 0.8)
    tail = np.where(elapsed > 0.8e-6, 0.2 * (1 - np.exp(-(elapsed - 0.8e-6) / 0.5e-6)), 0.0)
    result = run(time, slew + tail, stim)
    expected = 0.8 + 0.5 * math.log(0.2 / BAND)
    assert result["settle_1_rise_us"] == pytest.approx(expected, rel=0.01)


def test_unsettled_edge_gives_segment_length():
    result = run(*train([0.0, 1.0, 0.0], [1e-6, 20e-6]))
    assert result["settle_2_fall_us"] == pytest.approx(50.0, abs=0.05)
    assert result["settle_us"] == result["settle_2_fall_us"]
    assert result["settle_note"] == "2 did not settle in its segment"


# ----------------------------------------------------------------------------
# Trains that must not give a number
# ----------------------------------------------------------------------------

def test_no_edge_raises():
    time, out, stim = train([0.5], [])
    with pytest.raises(wrdata.DataError, match="no edge"):
        run(time, out, stim)


def test_dead_output_raises():
    time, out, stim = train([0.0, 1.0], [1e-6])
    with pytest.raises(wrdata.DataError, match="never leaves the band"):
        run(time, np.zeros_like(out), stim)


def write_train(path, time, out, stim):
    wrdata.write(path, {"time": time, "out": out, "stim": stim,
                        "band": np.full_like(time, BAND)})


def test_cli_prints_figures(tmp_path, capsys):
    write_train(tmp_path / "settle.txt", *train([0.0, 1.0, 0.0], [1e-6, 2e-6]))
    assert settle.main([str(tmp_path / "settle.txt")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in out] == [
        "settle_1_rise_us", "settle_2_fall_us", "settle_us"]


@pytest.mark.parametrize("kind", ["no band", "varying band", "short row", "nan", "word"])
def test_garbled_input_fails(tmp_path, capsys, kind):
    path = tmp_path / "settle.txt"
    write_train(path, *train([0.0, 1.0], [1e-6]))
    lines = [line.split() for line in path.read_text().splitlines()]
    if kind == "no band":
        lines = [fields[:-1] for fields in lines]
    elif kind == "varying band":
        lines[500][3] = "2e-3"
    elif kind == "short row":
        lines[500] = lines[500][:-1]
    else:
        lines[500][1] = kind
    path.write_text("\n".join(" ".join(fields) for fields in lines) + "\n")

    assert settle.main([str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
