# ----------------------------------------------------------------------------
# test_measure_margins.py    device search and figures of the margins bench
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from measure import margins

CASES = Path(__file__).parent / "cases"

SCHEMATIC = """
.subckt ls_gain VDD VSS INP INN VP1 VP2 VN2 VN1 VPF VNF GP GN CP CN
XSINKL   foldl   VN1    VSS     VSS    sg13_lv_nmos w=40u  l=2u   ng=4  ; comment
XSINKR   CN      VN1    VSS     VSS    sg13_lv_nmos w=40u  l=2u   ng=4
XNCASL   nl      VN2    foldl   VSS    sg13_lv_nmos w=20u  l=0.5u ng=2
XPCASL   mirror  VP2    srcl    VDD    sg13_lv_pmos w=40u  l=0.5u ng=4
CWTAIL   tail    VSS 40f
.ends ls_gain
"""


def extracted():
    return margins.subcircuits((CASES / "margins_extracted.spice").read_text())


def reference(name):
    return {device[0]: device for device in margins.subcircuits(SCHEMATIC)["ls_gain"]}[name]


def test_schematic_devices_read_with_nodes_and_model():
    devices = margins.subcircuits(SCHEMATIC)["ls_gain"]
    assert [device[0] for device in devices] == ["xsinkl", "xsinkr", "xncasl", "xpcasl"]
    assert devices[0] == ("xsinkl", ["foldl", "vn1", "vss", "vss"], "sg13_lv_nmos")


def test_continuation_line_joined():
    devices = {device[0]: device for device in extracted()["ls_gain"]}
    assert devices["x3"][2] == "sg13_lv_nmos"


def test_split_device_found_in_both_orders_of_drain_and_source():
    assert margins.matches(reference("xsinkl"), extracted()["ls_gain"]) == ["x1", "x2"]


def test_swapped_drain_and_source_found():
    assert margins.matches(reference("xsinkr"), extracted()["ls_gain"]) == ["x3"]


def test_shorted_dummy_never_matches():
    dummy_like = ("xdummy", ["vss", "vss", "vss", "vss"], "sg13_lv_nmos")
    assert margins.matches(dummy_like, extracted()["ls_gain"]) == []


def test_other_gate_or_model_does_not_match():
    assert margins.matches(reference("xpcasl"), extracted()["ls_gain"]) == []
    wrong_gate = ("xsinkl", ["foldl", "vn2", "vss", "vss"], "sg13_lv_nmos")
    assert margins.matches(wrong_gate, extracted()["ls_gain"]) == []


def test_probe_names_follow_the_hierarchy(monkeypatch):
    monkeypatch.setattr(margins, "WATCHED", [("ls_gain", "xgain", ["XSINKL"])])
    found = margins.probes(margins.subcircuits(SCHEMATIC), extracted())
    figure, expressions = found[0]
    assert figure == "margin_sinkl_mv"
    assert len(expressions) == 4
    assert expressions[0] == ("1e3*(@n.xdutl.xamp.xgain.x1.nsg13_lv_nmos[vds]"
                              " - @n.xdutl.xamp.xgain.x1.nsg13_lv_nmos[vdss])")
    assert any(".xduth." in expression and ".x2." in expression for expression in expressions)


def test_device_missing_from_netlist_fails(monkeypatch):
    monkeypatch.setattr(margins, "WATCHED", [("ls_gain", "xgain", ["XPCASL"])])
    with pytest.raises(margins.MarginError, match="no device"):
        margins.probes(margins.subcircuits(SCHEMATIC), extracted())


def test_block_missing_from_netlist_fails(monkeypatch):
    monkeypatch.setattr(margins, "WATCHED", [("ls_output", "xout", ["XFLOATP"])])
    with pytest.raises(margins.MarginError, match="not in the simulated netlist"):
        margins.probes(margins.subcircuits(SCHEMATIC), extracted())


def test_least_margin_taken_over_every_figure():
    lines = margins.control_lines([("margin_a_mv", ["x", "y"]), ("margin_b_mv", ["z"])])
    assert "let margin_a_mv = min(margin_a_mv, y)" in lines
    assert "let margin_min_mv = min(margin_min_mv, margin_b_mv)" in lines
    assert 'echo "margin_b_mv = $&margin_b_mv"' in lines


def test_deck_gets_header_netlist_and_probes():
    template = "* title\n.include ../ip/x.spice\n.control\n* probes\n.endc\n"
    text = margins.deck(template, "/run/header.spice", ["/run/cells.spice"], [("margin_a_mv", ["x"])])
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {margins.ROOT}/ip/x.spice" in lines
    assert "* probes" not in text and "let margin_a_mv = x" in lines


def test_figures_read_from_log():
    log = "noise\nmargin_a_mv = 12.5\nmargin_min_mv = -3.25\n"
    assert margins.figures(log) == {"margin_a_mv": 12.5, "margin_min_mv": -3.25}


def test_log_without_least_margin_fails():
    with pytest.raises(margins.MarginError):
        margins.figures("margin_a_mv = 12.5\n")


def test_garbled_figure_fails():
    with pytest.raises(margins.MarginError):
        margins.figures("margin_a_mv = nan-ish\nmargin_min_mv = 1\n")


def test_nan_figure_fails():
    with pytest.raises(margins.MarginError):
        margins.figures("margin_a_mv = nan\nmargin_min_mv = 1\n")
