# ----------------------------------------------------------------------------
# test_measure_supply_step.py    supply-step figures on synthetic records
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import supply_step, wrdata

STEP = 1e-9
BEFORE = 1e-6
DWELL = 4e-6
BAND = 1e-3
VDD = 1.2
SUPPLY_STEP = 0.06
OUT = 0.65


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def record(kicks, taus, shifts=(0.0, 0.0), order=(-1, 1)):
    """Two ideal VDD steps, each followed by an exponential on OUT.

    Every kick peaks on the first sample after its edge, and OUT then decays
    to OUT plus the shift of that dwell.
    """
    time = np.arange(0, BEFORE + 2 * DWELL + STEP / 2, STEP)
    vdd = np.full_like(time, VDD)
    out = np.full_like(time, OUT)
    level = VDD
    for number, (sign, kick, tau, shift) in enumerate(zip(order, kicks, taus, shifts)):
        edge = BEFORE + number * DWELL
        after = time > edge + STEP / 2
        level += sign * SUPPLY_STEP
        vdd[after] = level
        elapsed = time[after] - edge - STEP
        out[after] = OUT + shift + kick * np.exp(-elapsed / tau)
    return time, out, vdd


def recovery_us(kick, tau):
    # The band is taken about the end of the dwell, where some of the kick is left
    residue = abs(kick) * math.exp(-(DWELL - STEP) / tau)
    return (STEP + tau * math.log(abs(kick) / (BAND + residue))) * 1e6


def run(*args, **kwargs):
    return dict(supply_step.supply_step(*record(*args, **kwargs)))


def test_known_edges():
    kicks = (-0.040, 0.045)
    taus = (0.3e-6, 0.2e-6)
    result = run(kicks, taus, shifts=(0.3e-3, 0.0))
    assert result["down_mv"] == pytest.approx(40.0, rel=1e-3)
    assert result["up_mv"] == pytest.approx(45.0, rel=1e-3)
    assert result["down_recover_us"] == pytest.approx(recovery_us(-0.040, 0.3e-6), rel=1e-3)
    assert result["up_recover_us"] == pytest.approx(recovery_us(0.045, 0.2e-6), rel=1e-3)
    assert result["down_edge_us"] == pytest.approx(BEFORE * 1e6, abs=2e-3)
    assert result["up_edge_us"] == pytest.approx((BEFORE + DWELL) * 1e6, abs=2e-3)
    assert result["down_end_us"] == pytest.approx((BEFORE + DWELL) * 1e6, abs=2e-3)
    assert result["up_end_us"] == pytest.approx((BEFORE + 2 * DWELL) * 1e6, abs=2e-3)
    assert "down_note" not in result and "up_note" not in result


def test_excursion_from_end_of_own_dwell():
    # The dwell at low VDD settles 2 mV above the start, so the up edge is
    # read against that level and the down edge against its own end
    result = run((-0.030, 0.030), (0.2e-6, 0.2e-6), shifts=(2e-3, 0.0))
    assert result["down_mv"] == pytest.approx(30.0, rel=1e-3)
    assert result["up_mv"] == pytest.approx(30.0, rel=1e-3)


@pytest.mark.parametrize("kicks, taus, worst, edge_us", [
    ((-0.046, 0.042), (0.2e-6, 0.4e-6), "down", BEFORE * 1e6),
    ((-0.042, 0.046), (0.4e-6, 0.2e-6), "up", (BEFORE + DWELL) * 1e6),
])
def test_worse_edge_either_way(kicks, taus, worst, edge_us):
    # The edge of the larger excursion recovers faster, so recover_us must
    # come from the other edge
    result = run(kicks, taus)
    assert result["step_mv"] == result[f"{worst}_mv"]
    assert result["step_mv"] == pytest.approx(46.0, rel=1e-3)
    assert result["step_edge_us"] == pytest.approx(edge_us, abs=2e-3)
    assert result["recover_us"] == pytest.approx(recovery_us(0.042, 0.4e-6), rel=1e-3)
    assert result["recover_us"] == max(result["down_recover_us"], result["up_recover_us"])


def test_tau_doubled_is_caught():
    single = run((-0.040, 0.040), (0.2e-6, 0.2e-6))
    double = run((-0.040, 0.040), (0.4e-6, 0.2e-6))
    assert double["down_recover_us"] == pytest.approx(2 * single["down_recover_us"], rel=0.01)
    assert double["up_recover_us"] == pytest.approx(single["up_recover_us"], rel=1e-6)


def test_sign_of_kick_does_not_matter():
    plain = run((-0.040, 0.045), (0.3e-6, 0.2e-6))
    flipped = run((0.040, -0.045), (0.3e-6, 0.2e-6))
    for name in ("down_mv", "up_mv", "down_recover_us", "up_recover_us"):
        assert flipped[name] == pytest.approx(plain[name], rel=1e-9)
    assert plain["down_mv"] > 0 and plain["up_mv"] > 0


def test_up_first_keeps_names():
    result = run((0.045, -0.040), (0.2e-6, 0.3e-6), order=(1, -1))
    assert list(result)[:4] == ["up_mv", "up_recover_us", "up_edge_us", "up_end_us"]
    assert result["up_mv"] == pytest.approx(45.0, rel=1e-3)
    assert result["up_edge_us"] == pytest.approx(BEFORE * 1e6, abs=2e-3)
    assert result["down_mv"] == pytest.approx(40.0, rel=1e-3)
    assert result["down_edge_us"] == pytest.approx((BEFORE + DWELL) * 1e6, abs=2e-3)


def test_ramped_edge_is_timed_from_its_start():
    time, out, vdd = record((-0.040, 0.045), (0.3e-6, 0.2e-6))
    ramp = np.interp(time, [0, BEFORE, BEFORE + 10e-9, BEFORE + DWELL, BEFORE + DWELL + 10e-9, 1],
                     [VDD, VDD, VDD - SUPPLY_STEP, VDD - SUPPLY_STEP, VDD, VDD])
    result = dict(supply_step.supply_step(time, out, ramp))
    assert result["down_edge_us"] == pytest.approx(BEFORE * 1e6, abs=2e-3)
    assert result["up_edge_us"] == pytest.approx((BEFORE + DWELL) * 1e6, abs=2e-3)


def test_late_excursion_is_flagged():
    # A 2 mV bump 3.7 us into the 4 us dwell falls in its last tenth
    time, out, vdd = record((-0.040, 0.045), (0.3e-6, 0.2e-6))
    out[(time > BEFORE + 3.7e-6) & (time < BEFORE + 3.75e-6)] += 2e-3
    result = dict(supply_step.supply_step(time, out, vdd))
    assert result["down_recover_us"] == pytest.approx(DWELL * 1e6, abs=2e-3)
    assert result["recover_us"] == result["down_recover_us"]
    assert result["down_note"] == "OUT not back within 1 mV before the end of its dwell"
    assert "up_note" not in result


def test_slow_tail_is_flagged():
    # A 1 us tail is within 1 mV of its own end value after 3.1 us, but
    # still moves by 0.36 mV over the last 0.4 us of the dwell
    result = run((-0.040, 0.045), (0.2e-6, 1e-6))
    assert result["up_recover_us"] == pytest.approx(DWELL * 1e6, abs=2e-3)
    assert result["recover_us"] == result["up_recover_us"]
    assert result["up_note"] == "OUT still moving at the end of its dwell"
    assert "down_note" not in result


def test_slower_tail_that_holds_passes():
    result = run((-0.040, 0.045), (0.5e-6, 0.2e-6))
    assert result["down_recover_us"] == pytest.approx(recovery_us(-0.040, 0.5e-6), rel=1e-4)
    assert "down_note" not in result


# ----------------------------------------------------------------------------
# Records that must not give a number
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order, message", [
    ((-1, -1), "found down, down"),
    ((1, 1), "found up, up"),
])
def test_two_edges_of_one_direction_raise(order, message):
    with pytest.raises(wrdata.DataError, match=message):
        run((-0.040, 0.045), (0.3e-6, 0.2e-6), order=order)


def test_single_edge_raises():
    time, out, vdd = record((-0.040, 0.045), (0.3e-6, 0.2e-6))
    vdd[time > BEFORE + DWELL / 2] = VDD - SUPPLY_STEP
    with pytest.raises(wrdata.DataError, match="found down$"):
        supply_step.supply_step(time, out, vdd)


def test_flat_supply_raises():
    time, out, _ = record((-0.040, 0.045), (0.3e-6, 0.2e-6))
    with pytest.raises(wrdata.DataError, match="no edge"):
        supply_step.supply_step(time, out, np.full_like(time, VDD))


def test_still_output_raises():
    time, _, vdd = record((-0.040, 0.045), (0.3e-6, 0.2e-6))
    with pytest.raises(wrdata.DataError, match="never leaves the band"):
        supply_step.supply_step(time, np.full_like(time, OUT), vdd)


def write_record(path, time, out, vdd):
    wrdata.write(path, {"time": time, "out": out, "vdd": vdd})


def test_cli_prints_figures(tmp_path, capsys):
    path = tmp_path / "supply_step.txt"
    write_record(path, *record((-0.040, 0.045), (0.3e-6, 0.2e-6)))
    assert supply_step.main([str(path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in out] == [
        "down_mv", "down_recover_us", "down_edge_us", "down_end_us",
        "up_mv", "up_recover_us", "up_edge_us", "up_end_us",
        "step_mv", "step_edge_us", "recover_us"]
    assert out[8] == "step_mv = 45"


@pytest.mark.parametrize("kind", ["no vdd", "no out", "empty", "header only",
                                  "short row", "nan", "word"])
def test_garbled_input_fails(tmp_path, capsys, kind):
    path = tmp_path / "supply_step.txt"
    write_record(path, *record((-0.040, 0.045), (0.3e-6, 0.2e-6)))
    lines = [line.split() for line in path.read_text().splitlines()]
    if kind == "no vdd":
        lines = [fields[:2] for fields in lines]
    elif kind == "no out":
        lines = [[fields[0], fields[2]] for fields in lines]
    elif kind == "empty":
        lines = []
    elif kind == "header only":
        lines = lines[:1]
    elif kind == "short row":
        lines[2000] = lines[2000][:-1]
    else:
        lines[2000][1] = kind
    path.write_text("".join(" ".join(fields) + "\n" for fields in lines))

    assert supply_step.main([str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
