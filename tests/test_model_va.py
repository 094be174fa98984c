# ----------------------------------------------------------------------------
# test_model_va.py    compiled amplifier model against its own equations
# ----------------------------------------------------------------------------
# OpenVAF has compiled this model into an AC matrix that lacked the cdif
# entries of the INN column while the source looked correct, and the fit
# reads every AC run as the equations below. The model is compiled here and
# its small-signal responses are held to those equations.

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.wrdata import columns, read
from model import fitting

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "ls_amplifier_model.va"
TOLERANCE = 1e-3                   # relative, on every response

# Knees of 1 mV, 0.68 V from the limits, leave the soft limit's slope at 1
PARAMETERS = {
    "a0": 1e4, "fp1": 400.0, "fp2": 39e6, "fz": 7.2e6, "fp3": 39e6, "f0": 35e6, "q0": 4.5,
    "kq": 8000.0, "kw": 1500.0, "iq": 0.0,
    "sr_rise": 2e6, "sr_fall": 2e6, "kr": 0.6, "taur": 40e-9,
    "vos": 0.0, "vo0": 0.5, "dhi": 0.02, "dlo": 0.0, "shi": 1e-3, "slo": 1e-3, "vsup": 1.2,
    "kin": -4e-5, "kout": 0.03, "fzs": 2.3e6, "fps": 10.6e6, "rout": 10.0, "ccm": 0.1e-12, "cdif": 0.15e-12,
}
INPUT_DC = 0.3
OVERDRIVE_V = 0.6                  # past the 0.43 V that the difference configuration can apply
STRONG_KR = 0.999                  # recovery strength near its bound of 1
LOAD_A   = 50e-6                   # DC load drawn from OUT of the loaded copy
XMAX     = 3                       # bound on the pair's load exponents


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    """The folder of the compiled model and the model's path."""
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("model_va")
    osdi = folder / "ls_amplifier_model.osdi"
    run = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    assert run.returncode == 0 and osdi.is_file(), run.stdout + run.stderr
    return folder, osdi


def simulate(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and "error" not in log.lower(), log
    return read(folder / f"{name}.txt")


@pytest.fixture(scope="module")
def responses(compiled):
    folder, osdi = compiled
    values = " ".join(f"{name}={value:.9g}" for name, value in PARAMETERS.items())
    deck = f"""\
* compiled model, small-signal responses
.model amp ls_amplifier_model {values}
Vdd  vdd  0 dc {PARAMETERS['vsup']}
Vdds vdds 0 dc {PARAMETERS['vsup']} ac 1

* open loop: AC on INP
Vpg  pg 0 dc {INPUT_DC} ac 1
Vng  ng 0 dc {INPUT_DC}
Ngain vdd 0 pg ng outg amp

* supply
Vps  ps 0 dc {INPUT_DC}
Vns  ns 0 dc {INPUT_DC}
Nsupply vdds 0 ps ns outs amp

* open loop with a DC load on OUT
Vpl  pl 0 dc {INPUT_DC} ac 1
Vnl  nl 0 dc {INPUT_DC}
Nload vdd 0 pl nl outl amp
Iload outl 0 dc {LOAD_A}

* input admittance: AC on INN
Vpy  py 0 dc {INPUT_DC}
Vny  ny 0 dc {INPUT_DC} ac 1
Ninput vdd 0 py ny outy amp

.control
pre_osdi {osdi}
set num_threads=1
ac dec 10 1e3 1e8
let gain = v(outg)
let loaded = v(outl)
let supply = v(outs)
let ipp = -i(Vpg)
let inp = -i(Vng)
let ipn = -i(Vpy)
let inn = -i(Vny)
set wr_singlescale
set wr_vecnames
wrdata {folder / 'responses.txt'} gain loaded supply ipp inp ipn inn
.endc
.end
"""
    names = ("gain", "loaded", "supply", "ipp", "inp", "ipn", "inn")
    frequency, *arrays = columns(simulate(folder, "responses", deck), "frequency",
                                 complex_names=names)
    return frequency, dict(zip(names, arrays))


@pytest.fixture(scope="module")
def overdrive(compiled):
    """OUT against INP - INN open loop, from -OVERDRIVE_V to OVERDRIVE_V,
    with the recovery strength of PARAMETERS and with one close to its
    bound of 1."""
    folder, osdi = compiled
    cards = []
    for name, kr in (("usual", PARAMETERS["kr"]), ("strong", STRONG_KR)):
        values = " ".join(f"{key}={value:.9g}" for key, value in dict(PARAMETERS, kr=kr).items())
        cards.append(f".model {name} ls_amplifier_model {values}\n"
                     f"N{name} vdd 0 inp inn out_{name} {name}\n")
    deck = f"""\
* compiled model, open-loop DC transfer over a large overdrive
{"".join(cards)}Vdd vdd 0 dc {PARAMETERS['vsup']}
Vn  inn 0 dc {INPUT_DC}
Vp  inp 0 dc {INPUT_DC}

.control
pre_osdi {osdi}
set num_threads=1
dc Vp {INPUT_DC - OVERDRIVE_V} {INPUT_DC + OVERDRIVE_V} 2m
let vd = v(inp) - v(inn)
let usual = v(out_usual)
let strong = v(out_strong)
set wr_singlescale
set wr_vecnames
wrdata {folder / 'overdrive.txt'} vd usual strong
.endc
.end
"""
    return columns(simulate(folder, "overdrive", deck), "vd", "usual", "strong")


def relative_error(value, expected):
    return float(np.max(np.abs(value / expected - 1)))


def open_loop(frequency, f0=PARAMETERS["f0"], q0=PARAMETERS["q0"]):
    p = PARAMETERS
    return fitting.resonant(frequency, p["a0"], p["fp1"], p["fp2"], p["fz"], f0, q0, p["fp3"])


def test_open_loop_is_three_poles_the_zero_and_the_pair(responses):
    frequency, data = responses
    assert relative_error(data["gain"], open_loop(frequency)) < TOLERANCE
    # the zero and the pair are seen: two poles alone or no pair are off by
    # more than 10 % at the top
    p = PARAMETERS
    two_poles = fitting.two_pole(frequency, p["a0"], p["fp1"], p["fp2"])
    assert relative_error(data["gain"], two_poles) > 0.1
    no_pair = fitting.resonant(frequency, p["a0"], p["fp1"], p["fp2"], p["fz"], 1e15, 0.5, p["fp3"])
    assert relative_error(data["gain"], no_pair) > 0.1


def test_supply_reaches_the_input_and_the_output_through_its_shape(responses):
    frequency, data = responses
    p = PARAMETERS
    expected = (p["kin"] * open_loop(frequency)
                + p["kout"] * fitting.supply_shape(frequency, p["fzs"], p["fps"]))
    assert relative_error(data["supply"], expected) < TOLERANCE


def test_input_admittance_is_symmetric(responses):
    frequency, data = responses
    s = 2j * math.pi * frequency
    both = PARAMETERS["ccm"] + PARAMETERS["cdif"]
    assert relative_error(data["ipp"], s * both) < TOLERANCE
    assert relative_error(data["inp"], -s * PARAMETERS["cdif"]) < TOLERANCE
    assert relative_error(data["ipn"], -s * PARAMETERS["cdif"]) < TOLERANCE
    assert relative_error(data["inn"], s * both) < TOLERANCE


def test_the_pair_follows_the_output_current(responses):
    frequency, data = responses
    p = PARAMETERS
    shift = LOAD_A - p["iq"]
    q0 = p["q0"] * math.exp(XMAX * math.tanh(p["kq"] * shift / XMAX))
    f0 = p["f0"] * math.exp(XMAX * math.tanh(p["kw"] * shift / XMAX))
    assert relative_error(data["loaded"], open_loop(frequency, f0, q0)) < TOLERANCE
    # the unloaded pair is more than 10 % away near the resonance
    assert relative_error(data["loaded"], open_loop(frequency)) > 0.1


def test_overdrive_never_reverses_the_output(overdrive):
    # The rising recovery takes its share from the stage's drive inside the
    # slew limit, so at DC OUT rises with the input at any overdrive and
    # rests on its upper limit, not its lower one, far past the slew limit.
    vd, *outputs = overdrive
    top = PARAMETERS["vsup"] - PARAMETERS["dhi"]
    bottom = PARAMETERS["dlo"]
    for out in outputs:
        assert np.all(np.diff(out) >= -1e-9)
        assert abs(out[-1] - top) < 1e-3 and abs(out[0] - bottom) < 1e-3
        assert np.all(np.abs(out[vd > 0.1] - top) < 1e-3)
