# ----------------------------------------------------------------------------
# test_measure_logic.py    lc_clock testbench logs and runner
# ----------------------------------------------------------------------------

import shutil

import pytest

from measure import logic
from measure.logic import LogicError

GOOD = """\
checks = 255
failures = 0
"""

FAILING = """\
FAIL at 5350.000 ns: RUN rose 17 CLK edges after release, expected 18
FAIL at 7350.000 ns: CHOP high for 750.000 ns
checks = 255
failures = 2
"""


# ----------------------------------------------------------------------------
# Log parser
# ----------------------------------------------------------------------------

def test_good_log():
    assert logic.parse(GOOD, "failures") == 0


def test_log_with_failures():
    assert logic.parse(FAILING, "failures") == 2


def test_finish_note_after_the_count():
    log = GOOD + "rtl/lc_clock_tb.sv:214: $finish called at 61350000 (1ps)\n"
    assert logic.parse(log, "failures") == 0


def test_reset_count():
    assert logic.parse("samples = 61242\nunknown_outputs = 3\n", "unknown_outputs") == 3


@pytest.mark.parametrize("log", [
    "",
    "\n\n",
    "checks = 255\n",
    "failures = 0\nFAIL at 10.000 ns: time-out\n",
    "failures = none\n",
    "failures = -1\n",
    "failures = 0.5\n",
    "failures=0 extra\n",
    "unknown_outputs = 0\n",
    "VCD info: dumpfile opened\nfailures =\n",
])
def test_garbled_or_missing_line_fails(log):
    with pytest.raises(LogicError):
        logic.parse(log, "failures")


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

def test_missing_tools_fail(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["bench"]) == 1
    assert capsys.readouterr().out == ""


def test_crashing_simulator_fails(monkeypatch, tmp_path, capsys):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name, body in [("iverilog", "touch \"$3\""), ("vvp", "echo 'failures = 0'; exit 3")]:
        (tools / name).write_text(f"#!/bin/sh\n{body}\n")
        (tools / name).chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["reset"]) == 1
    assert capsys.readouterr().out == ""


def test_unknown_run_fails(capsys):
    assert logic.main(["timing"]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")),
                    reason="Icarus Verilog is not installed")
@pytest.mark.parametrize("run, line", [("bench", "failures = 0"), ("reset", "unknown_outputs = 0")])
def test_testbenches_pass(run, line, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([run]) == 0
    assert capsys.readouterr().out.strip() == line
