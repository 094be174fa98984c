# ----------------------------------------------------------------------------
# test_symbol.py    pin order of the xschem symbol
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SUBCKT = ROOT / "ip" / "lantern_sense.spice"
SCHEMATIC = ROOT / "tests" / "cases" / "symbol_top.sch"
CELL = "lantern_sense"

SWAPPED = """\
** sch_path: symbol_top.sch
x1 net_vdd net_vss net_sense_n
+ net_sense_p net_vref net_out net_en lantern_sense
.end
"""


def statements(text):
    """SPICE lines with their + continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subckt_ports(text, cell=CELL):
    for line in statements(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            return [word for word in words[2:] if "=" not in word]
    return None


def pin_order(netlist, cell=CELL):
    """Nets on the first X instance of cell."""
    for line in statements(netlist):
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX" and words[-1].lower() == cell:
            return words[1:-1]
    return None


def misplaced(nets, ports):
    """(port, net) pairs where the net is not the one named after the port."""
    return [(port, net) for port, net in zip(ports, nets) if net != f"net_{port.lower()}"]


def netlist(folder):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")

    # xschem writes ~/.xschem at start-up, so HOME is an empty folder here
    home = folder / "home"
    home.mkdir()
    environment = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
    environment["HOME"] = str(home)

    command = ["xschem", "-n", "-s", "-q", "-x", "-r", "-i",
               "--tcl", f"append XSCHEM_LIBRARY_PATH {{:{ROOT / 'ip'}}}",
               "-o", str(folder), "-N", "symbol_top.spice", str(SCHEMATIC)]
    run = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True, timeout=120)
    path = folder / "symbol_top.spice"
    assert run.returncode == 0 and path.exists(), run.stdout + run.stderr
    return path.read_text()


def test_symbol_pins_follow_the_subckt(tmp_path):
    ports = subckt_ports(SUBCKT.read_text())
    text = netlist(tmp_path)
    nets = pin_order(text)
    assert nets is not None, text
    assert len(nets) == len(ports) == 7
    assert misplaced(nets, ports) == []

    # An empty .subckt from the symbol would override the included ip netlist
    assert subckt_ports(text) is None, text


def test_swapped_nets_are_reported():
    ports = subckt_ports(SUBCKT.read_text())
    assert misplaced(pin_order(SWAPPED), ports) == [("SENSE_P", "net_sense_n"),
                                                    ("SENSE_N", "net_sense_p")]
