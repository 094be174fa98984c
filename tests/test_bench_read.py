# ----------------------------------------------------------------------------
# test_bench_read.py    AC rejection benches read at the condition's frequency
# ----------------------------------------------------------------------------
# The psrr and ground benches read their figure inside their control block.
# Here that control block is taken verbatim from each bench and run on two
# first-order high-pass filters of known response in place of the two
# amplifier copies, so the expected rejection at every frequency is known.
# Between 10 Hz, the first point of the sweep, and 1 kHz the response of a
# first-order high-pass differs by 40 dB, so a read that lands on another
# point of the sweep fails.

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {"psrr": "ripple_freq", "ground": "ground_freq"}
CORNER_LOW_HZ = 10e6    # copy at SENSE_P = 0.5 V stands as a 10 MHz high-pass
CORNER_HIGH_HZ = 1e6    # copy at SENSE_P = 1.1 V stands as a 1 MHz high-pass
CAP = 1e-12


def rejection(frequency):
    """Worse rejection of the two high-pass copies, dB."""
    return min(10 * math.log10(1 + (corner / frequency) ** 2)
               for corner in (CORNER_LOW_HZ, CORNER_HIGH_HZ))


def reading(bench):
    """The bench's .csparam line and its control block, verbatim."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    csparam = re.search(r"^\.csparam read_hz = .*$", text, re.M)
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert csparam and control, f"{bench}.sp has no .csparam read_hz or control block"
    return csparam.group(0) + "\n" + control.group(0) + "\n"


def deck(bench, frequency, block):
    resistor = {name: 1 / (2 * math.pi * corner * CAP)
                for name, corner in (("low", CORNER_LOW_HZ), ("high", CORNER_HIGH_HZ))}
    return "\n".join([
        f"* {bench} reading on two first-order high-pass filters",
        f".param {BENCHES[bench]} = {frequency:g}",
        "Vin in 0 dc 0 ac 1",
        f"Cl in outl {CAP:g}",
        f"Rl outl 0 {resistor['low']:.6g}",
        f"Ch in outh {CAP:g}",
        f"Rh outh 0 {resistor['high']:.6g}",
        "Viref iref 0 0",
        "Riref iref 0 1k",
        block + ".end",
        ""])


def run(tmp_path, bench, frequency, block):
    path = tmp_path / f"{bench}.sp"
    path.write_text(deck(bench, frequency, block))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return float(figures["rejection_db"]), float(figures["at_hz"])


@pytest.mark.parametrize("bench", sorted(BENCHES))
@pytest.mark.parametrize("frequency", [1e3, 1e5])
def test_reads_at_condition(tmp_path, bench, frequency):
    figure, at_hz = run(tmp_path, bench, frequency, reading(bench))
    assert at_hz == pytest.approx(frequency, rel=1e-6)
    assert figure == pytest.approx(rejection(frequency), abs=0.05)


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_first_point_read_differs(tmp_path, bench):
    # the slip of the first circuit: 'frequency' in the control block is the
    # sweep itself, so the read lands on its first point, 10 Hz
    slipped = reading(bench).replace("at=$&read_hz", "at=$&frequency")
    figure, _ = run(tmp_path, bench, 1e3, slipped)
    assert figure == pytest.approx(rejection(10.0), abs=0.05)
    assert abs(figure - rejection(1e3)) > 30
