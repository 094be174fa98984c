# ----------------------------------------------------------------------------
# test_measure_wrdata.py    wrdata reader and command line
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import wrdata

ROOT = Path(__file__).resolve().parent.parent
GOOD = """ frequency      tv             tv             re
 1.0000000e+03  9.9996052e-01 -6.2829373e-03  9.9998026e-01
 3.1622777e+03  9.9960537e-01 -1.9861336e-02  9.9980267e-01
"""


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_ngspice_output():
    # Written by ngspice 45 from an RC low-pass
    data = wrdata.read(ROOT / "tests" / "cases" / "wrdata_ac.txt")
    assert list(data) == ["frequency", "tv", "re", "ti"]
    assert data["frequency"][-1] == 1e6
    assert data["tv"][0] == pytest.approx(0.99996052 - 0.0062829373j)
    assert np.allclose(np.abs(data["tv"]), data["re"])
    assert not np.iscomplexobj(data["re"])


def test_round_trip(tmp_path):
    data = {"time": np.linspace(0, 1, 5), "tv": np.arange(5) * (1 - 2j)}
    wrdata.write(tmp_path / "data.txt", data)
    back = wrdata.read(tmp_path / "data.txt")
    assert list(back) == ["time", "tv"]
    assert np.allclose(back["tv"], data["tv"])


@pytest.mark.parametrize("kind, text, reason", [
    ("empty", "", "empty"),
    ("header only", GOOD.splitlines()[0], "no data rows"),
    ("no header", "\n".join(GOOD.splitlines()[1:]), "no header"),
    ("short row", GOOD.rsplit(" ", 1)[0], "has 3 fields"),
    ("long row", GOOD + " 1 2 3 4 5\n", "has 5 fields"),
    ("word", GOOD.replace("9.9960537e-01", "x"), "non-number"),
    ("nan", GOOD.replace("9.9960537e-01", "nan"), "NaN or inf"),
    ("minus nan", GOOD.replace("9.9960537e-01", "-nan"), "NaN or inf"),
    ("inf", GOOD.replace("9.9960537e-01", "inf"), "NaN or inf"),
    ("twice", GOOD.replace(" re\n", " tv\n"), "more than once"),
])
def test_garbled_file_raises(tmp_path, kind, text, reason):
    (tmp_path / "data.txt").write_text(text)
    with pytest.raises(wrdata.DataError, match=reason):
        wrdata.read(tmp_path / "data.txt")


def test_missing_file_raises(tmp_path):
    with pytest.raises(wrdata.DataError, match="cannot read"):
        wrdata.read(tmp_path / "none.txt")


def test_columns_checks_names_and_kind(tmp_path):
    (tmp_path / "data.txt").write_text(GOOD)
    data = wrdata.read(tmp_path / "data.txt")
    with pytest.raises(wrdata.DataError, match="missing column ti"):
        wrdata.columns(data, "frequency", complex_names=("tv", "ti"))
    with pytest.raises(wrdata.DataError, match="re is real"):
        wrdata.columns(data, "frequency", complex_names=("re",))
    with pytest.raises(wrdata.DataError, match="tv is complex"):
        wrdata.columns(data, "tv")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_figure_that_is_not_finite_prints_nothing(capsys):
    def measure(data):
        return [("good", 1.0), ("bad", float("inf"))]
    assert wrdata.run("probe", measure, [str(ROOT / "tests" / "cases" / "wrdata_ac.txt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == "probe: figure bad is not finite\n"


def test_no_file_and_no_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert wrdata.run("probe", lambda data: [], []) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_two_files_is_usage_error(capsys):
    assert wrdata.run("probe", lambda data: [], ["a", "b"]) == 1
    assert "usage" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["loop", "settle", "transfer", "startup"])
def test_module_exits_nonzero_without_data(tmp_path, name):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_PROCESS="tt")
    run = subprocess.run([sys.executable, "-m", f"measure.{name}"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.count("\n") == 1
    assert f"{name}.txt" in run.stderr
