# ----------------------------------------------------------------------------
# test_measure_startup.py    start-up figure on planted currents
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import startup, wrdata

CLEAN = {
    "iref_op": 5.0e-6, "iref_2": 5.01e-6, "iref_6": 5.0e-6,
    "iq_op": 150e-6, "iq_2": 149.85e-6,
    "isu_6": 1e-9,
}


def run(process="tt", **changes):
    return dict(startup.startup(dict(CLEAN, **changes), process))


def test_clean_start():
    result = run()
    assert result["error_pct"] == pytest.approx(0.2)
    assert result["iref_ua"] == pytest.approx(5.0)
    assert result["startup_ratio_pct"] == pytest.approx(0.02)
    assert "startup_note" not in result


@pytest.mark.parametrize("changes, expected", [
    ({"iq_2": 157.5e-6}, 5.0),
    ({"iq_2": 145.5e-6}, 3.0),
    ({"iref_2": 4.8e-6, "iq_2": 153e-6}, 4.0),
    ({"iref_2": 5.1e-6, "iq_2": 154.5e-6}, 3.0),
])
def test_largest_current_error_wins(changes, expected):
    assert run(**changes)["error_pct"] == pytest.approx(expected)


def test_dead_reference():
    dead = {name: 1e-12 for name in startup.NAMES}
    figures = startup.startup(dead, "tt")
    notes = [value for name, value in figures if name == "startup_note"]
    assert dict(figures)["error_pct"] == 100
    assert notes == ["iref_6 1e-06 uA outside 4 to 6 uA (tt)",
                     "start-up device still carries more than 1% of iref_6"]


def test_stuck_startup_device():
    result = run(isu_6=1e-6)
    assert result["error_pct"] == 100
    assert result["startup_ratio_pct"] == pytest.approx(20.0)
    assert "start-up device" in result["startup_note"]


def test_reference_high_at_both_times():
    high = 1.2 * 6.0e-6
    result = run(iref_op=high, iref_2=high, iref_6=high)
    assert result["error_pct"] == 100
    assert result["startup_note"] == "iref_6 7.2 uA outside 4 to 6 uA (tt)"
    assert run("ff", iref_op=high, iref_2=high, iref_6=high)["error_pct"] < 1


@pytest.mark.parametrize("value", [0.0, -1e-6, float("nan")])
def test_bad_value(value):
    result = run(iq_op=value)
    assert result["error_pct"] == 100
    assert result["startup_note"] == "iq_op NaN, zero or negative"


def test_skewed_corner_takes_union():
    assert startup.window("sf") == startup.window("fs") == (3.0, 9.0)


@pytest.mark.parametrize("process", ["", "xx"])
def test_unknown_process_raises(process):
    with pytest.raises(wrdata.DataError, match="SIGNOFF_PROCESS"):
        run(process)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def write_values(path, values):
    data = {"a": np.zeros(1)}
    data.update({name: np.array([value]) for name, value in values.items()})
    wrdata.write(path, data)


def test_cli_prints_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    write_values(tmp_path / "startup.txt", dict(CLEAN, isu_6=1e-6))
    assert startup.main([]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "error_pct = 100", "iref_ua = 5", "startup_ratio_pct = 20",
        "startup_note = start-up device still carries more than 1% of iref_6"]


@pytest.mark.parametrize("kind", ["no process", "no isu_6", "two rows", "nan", "word"])
def test_garbled_input_fails(tmp_path, capsys, monkeypatch, kind):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    values = dict(CLEAN)
    path = tmp_path / "startup.txt"
    write_values(path, values)
    lines = path.read_text().splitlines()
    if kind == "no process":
        monkeypatch.delenv("SIGNOFF_PROCESS")
    elif kind == "no isu_6":
        del values["isu_6"]
        write_values(path, values)
        lines = path.read_text().splitlines()
    elif kind == "two rows":
        lines.append(lines[1])
    else:
        lines[1] = lines[1].replace(lines[1].split()[3], kind)
    path.write_text("\n".join(lines) + "\n")

    assert startup.main([str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
