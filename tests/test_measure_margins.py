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


AMPLIFIER = """
.subckt ls_amplifier VDD VSS INP INN OUT EN
Xgain VDD VSS INP INN VP1 VP2 VN2 VN1 VPF VNF GP GN CP CN ls_gain
.ends ls_amplifier
"""

# flat extraction: amplifier nets keep their names, inner nets of a leaf
# become instance_net, devices are renumbered across every leaf
FLAT = """
.subckt ls_amplifier VDD VSS INP INN OUT EN
X0 VSS VSS VSS VSS sg13_lv_nmos w=10u l=2u
X1 xgain_foldl vn1 VSS VSS sg13_lv_nmos w=20u l=2u ng=2
X2 VSS vn1 xgain_foldl VSS sg13_lv_nmos w=20u l=2u ng=2
X3 cn vn1 VSS VSS sg13_lv_nmos w=40u l=2u ng=4
X4 xgain_nl vn2 xgain_foldl VSS sg13_lv_nmos w=20u l=0.5u ng=2
X5 xref_nbias xref_nbias VSS VSS sg13_lv_nmos w=4u l=2u
X6 xref_degeneration VSS VSS rppd w=2u l=128u b=0
Cw0 xgain_foldl xgain_nl 1e-15
.ends ls_amplifier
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


# ----------------------------------------------------------------------------
# Flat ls_amplifier
# ----------------------------------------------------------------------------

def connections():
    return margins.wiring(AMPLIFIER, SCHEMATIC)


def test_ports_map_to_amplifier_nets():
    wired = connections()["xgain"]
    assert wired["vn1"] == "vn1"
    assert wired["cn"] == "cn"
    assert "foldl" not in wired


def test_inner_nets_take_the_instance_name():
    device = margins.flatten(reference("xncasl"), connections()["xgain"], "xgain")
    assert device == ("xncasl", ["xgain_nl", "vn2", "xgain_foldl", "vss"], "sg13_lv_nmos")


def test_flat_amplifier_detected():
    assert margins.is_flat(margins.subcircuits(FLAT))
    assert not margins.is_flat(margins.subcircuits(AMPLIFIER))
    assert not margins.is_flat(extracted())


def test_flat_devices_found_by_amplifier_and_instance_nets():
    flat = margins.subcircuits(FLAT)["ls_amplifier"]
    wired = connections()["xgain"]
    assert margins.matches(reference("xsinkl"), flat) == []
    assert margins.matches(margins.flatten(reference("xsinkl"), wired, "xgain"), flat) == ["x1", "x2"]
    assert margins.matches(margins.flatten(reference("xsinkr"), wired, "xgain"), flat) == ["x3"]


def test_flat_probe_names_skip_the_leaf_level(monkeypatch):
    monkeypatch.setattr(margins, "WATCHED", [("ls_gain", "xgain", ["XSINKL", "XNCASL"])])
    found = margins.probes(margins.subcircuits(SCHEMATIC), margins.subcircuits(FLAT), connections())
    assert [figure for figure, _ in found] == ["margin_sinkl_mv", "margin_ncasl_mv"]
    assert len(found[0][1]) == 4
    assert found[1][1] == [
        "1e3*(@n.xdutl.xamp.x4.nsg13_lv_nmos[vds] - @n.xdutl.xamp.x4.nsg13_lv_nmos[vdss])",
        "1e3*(@n.xduth.xamp.x4.nsg13_lv_nmos[vds] - @n.xduth.xamp.x4.nsg13_lv_nmos[vdss])"]


def test_hierarchical_amplifier_keeps_the_leaf_path(monkeypatch):
    monkeypatch.setattr(margins, "WATCHED", [("ls_gain", "xgain", ["XSINKL"])])
    netlist = extracted() | margins.subcircuits(AMPLIFIER)
    _, expressions = margins.probes(margins.subcircuits(SCHEMATIC), netlist, connections())[0]
    assert expressions[0].startswith("1e3*(@n.xdutl.xamp.xgain.x1.")


def test_device_missing_from_flat_netlist_fails(monkeypatch):
    monkeypatch.setattr(margins, "WATCHED", [("ls_gain", "xgain", ["XPCASL"])])
    with pytest.raises(margins.MarginError, match="no device of ls_amplifier matches XPCASL"):
        margins.probes(margins.subcircuits(SCHEMATIC), margins.subcircuits(FLAT), connections())


def test_instance_missing_from_amplifier_fails(monkeypatch):
    monkeypatch.setattr(margins, "WATCHED", [("ls_output", "xout", ["XFLOATP"])])
    with pytest.raises(margins.MarginError, match="places no xout"):
        margins.probes(margins.subcircuits(SCHEMATIC), margins.subcircuits(FLAT), connections())


def test_wiring_of_unknown_block_or_wrong_port_count_fails():
    with pytest.raises(margins.MarginError, match="no schematic"):
        margins.wiring(AMPLIFIER.replace("ls_gain\n", "ls_other\n"), SCHEMATIC)
    with pytest.raises(margins.MarginError, match="13 nets to the 14 ports"):
        margins.wiring(AMPLIFIER.replace(" CN ls_gain", " ls_gain"), SCHEMATIC)


def test_flat_netlist_gets_no_second_amplifier_or_leaf():
    schematics = {block: [] for block in margins.LEAVES}
    added = margins.missing_levels(margins.subcircuits(FLAT), schematics)
    assert added == [margins.ROOT / "ip" / "ls_network.spice"]


def test_leaf_netlist_gets_the_missing_schematics():
    schematics = {block: [] for block in margins.LEAVES}
    simulated = {"ls_gain": [], "ls_network": []}
    added = margins.missing_levels(simulated, schematics)
    assert [path.name for path in added] == ["ls_reference.spice", "ls_bias.spice",
                                             "ls_output.spice", "ls_amplifier.spice"]
    assert set(margins.LEAVES) <= set(simulated)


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
