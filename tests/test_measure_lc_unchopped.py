# ----------------------------------------------------------------------------
# test_measure_lc_unchopped.py    offset copy and shares of the unchopped devices
# ----------------------------------------------------------------------------

import math

import pytest

from measure import lc_unchopped

KIT = """
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
"""


def gain_netlist(skip=None):
    lines = [".subckt lc_gain VDD VSS FA CN"]
    for device in lc_unchopped.DEVICES:
        if device == skip:
            continue
        kind = "pmos" if device in ("XPCASL", "XPCASR", "XFLOATPL") else "nmos"
        lines.append(f"{device} d_{device} g_{device} s_{device} VSS sg13_lv_{kind} w=100u\n+ l=5u ng=10 ; comment")
    lines += ["XTAIL tail VTAIL VSS VSS sg13_lv_nmos w=72u l=4u", ".ends lc_gain"]
    return "\n".join(lines)


def test_offset_copy_places_a_source_at_each_gate():
    lines = lc_unchopped.subcircuit(gain_netlist(), "lc_gain")
    copy, sigma = lc_unchopped.offset_copy(lines, lc_unchopped.pelgrom(KIT))
    assert copy[0].startswith(".subckt lc_gain_offset VDD VSS FA CN offset_xpcasl=0")
    assert "XPCASL d_XPCASL gate_XPCASL s_XPCASL" in "\n".join(copy)
    assert "Voffset_XPCASL gate_XPCASL g_XPCASL {offset_xpcasl}" in copy
    assert sigma["XPCASL"] == pytest.approx(0.0022 / math.sqrt(500))
    assert sigma["XNCASL"] == pytest.approx(0.0039 / math.sqrt(500))
    assert any(line.startswith("XTAIL tail VTAIL") for line in copy)


def test_offset_copy_missing_device_fails():
    lines = lc_unchopped.subcircuit(gain_netlist(skip="XAUXR"), "lc_gain")
    with pytest.raises(lc_unchopped.BenchError):
        lc_unchopped.offset_copy(lines, lc_unchopped.pelgrom(KIT))


def test_kit_without_coefficients_fails():
    with pytest.raises(lc_unchopped.BenchError):
        lc_unchopped.pelgrom(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")


def test_shares_are_the_phase_mean_and_add_in_squares():
    sigma = {device: 1e-3 for device in lc_unchopped.DEVICES}
    values = {"base_0": 0.1, "base_1": 0.1}
    for device in lc_unchopped.DEVICES:
        values[f"{device.lower()}_0"] = 0.1
        values[f"{device.lower()}_1"] = 0.1
    # a chopped-like share flips sign between phases and cancels
    values["xpcasl_0"] = 0.1 + 25e-5
    values["xpcasl_1"] = 0.1 - 25e-5
    # an unchopped share keeps its sign: 30 uV and -40 uV at the shunt
    values["xauxl_0"] = values["xauxl_1"] = 0.1 + 25 * 30e-6
    values["xldr_0"] = values["xldr_1"] = 0.1 - 25 * 40e-6
    figures = dict(lc_unchopped.measure(values, sigma))
    assert figures["error_xpcasl_uv"] == pytest.approx(0, abs=1e-6)
    assert figures["error_xauxl_uv"] == pytest.approx(30)
    assert figures["error_xldr_uv"] == pytest.approx(-40)
    assert figures["sigma_uv"] == pytest.approx(50)


def test_missing_output_fails():
    with pytest.raises(lc_unchopped.BenchError):
        lc_unchopped.outputs("out_base_0 = 0.1\n", ["base_0", "base_1"])
