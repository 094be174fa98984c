# ----------------------------------------------------------------------------
# test_layout_rules.py    latch-up and wide-metal measures on small layouts
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from measure import layout_rules


def write(tmp_path, shapes, name="case"):
    """GDS with one top cell holding (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, *box in shapes:
        index = layout.layer(*layout_rules.LAYERS[layer])
        top.shapes(index).insert(db.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def nmos_with_tie(distance):
    """2 um N+ active and a P+ substrate tie `distance` um to its right."""
    return [("Activ", 0, 0, 2, 2),
            ("Activ", 2 + distance, 0, 3 + distance, 1), ("pSD", 1.8 + distance, -0.2, 3.2 + distance, 1.2)]


def misses(path):
    return {rule: places for rule, places in layout_rules.check(path).items() if places}


# ============================================================================
# Latch-up tie distance
# ============================================================================

def test_clean_layout_passes(tmp_path):
    shapes = nmos_with_tie(5) + [("Metal1", 0, 0, 1, 5), ("Metal1", 1.3, 0, 1.6, 5)]
    path = write(tmp_path, shapes)
    assert misses(path) == {}
    assert layout_rules.main([str(path)]) == 0


def test_far_end_of_long_active_fails(tmp_path):
    # the tie is 2 um from one end but the other end is 32 um away; the kit's
    # own deck passes this shape, since part of it lies within reach
    shapes = [("Activ", 0, 0, 30, 1), ("Activ", -3, 0, -2, 1), ("pSD", -3.2, -0.2, -1.8, 1.2)]
    found = misses(write(tmp_path, shapes))
    assert list(found) == ["LU.b"]
    assert min(box.left for box in found["LU.b"]) > 17.0


def test_far_edge_at_19_passes_and_at_21_fails(tmp_path):
    # the active is 2 um wide, so its far edge lies 2 um beyond the gap
    assert misses(write(tmp_path, nmos_with_tie(17), "near")) == {}
    assert list(misses(write(tmp_path, nmos_with_tie(19), "far"))) == ["LU.b"]


def test_active_inside_nwell_is_not_nplus(tmp_path):
    shapes = [("Activ", 0, 0, 2, 2), ("NWell", -1, -1, 3, 3)]
    assert misses(write(tmp_path, shapes)) == {}


def test_nplus_with_no_tie_fails(tmp_path):
    assert list(misses(write(tmp_path, [("Activ", 0, 0, 2, 2)]))) == ["LU.b"]


# ============================================================================
# Wide-metal spacing
# ============================================================================

def rule_names(found):
    return sorted(found)


def test_metal1_wide_line_too_close_fails(tmp_path):
    shapes = nmos_with_tie(5) + [("Metal1", 0, 0, 1, 5), ("Metal1", 1.2, 0, 1.4, 5)]
    assert rule_names(misses(write(tmp_path, shapes))) == ["Metal1 space 0.22 beside width > 0.3 run > 1.0"]


def test_metal1_short_run_passes(tmp_path):
    shapes = [("Metal1", 0, 0, 1, 5), ("Metal1", 1.2, 0, 1.4, 0.9)]
    assert misses(write(tmp_path, shapes)) == {}


def test_metal1_narrow_lines_pass(tmp_path):
    shapes = [("Metal1", 0, 0, 0.3, 5), ("Metal1", 0.5, 0, 0.8, 5)]
    assert misses(write(tmp_path, shapes)) == {}


def test_either_order_of_wide_and_narrow_fails(tmp_path):
    wide_left = [("Metal3", 0, 0, 1, 5), ("Metal3", 1.2, 0, 1.4, 5)]
    wide_right = [("Metal3", 0, 0, 0.2, 5), ("Metal3", 0.4, 0, 1.4, 5)]
    for name, shapes in (("left", wide_left), ("right", wide_right)):
        assert rule_names(misses(write(tmp_path, shapes, name))) == [
            "Metal3 space 0.24 beside width > 0.39 run > 1.0"]


def test_metal2_very_wide_line_needs_0p6(tmp_path):
    shapes = [("Metal2", 0, 0, 12, 12), ("Metal2", 12.5, 0, 13, 12)]
    assert rule_names(misses(write(tmp_path, shapes))) == ["Metal2 space 0.6 beside width > 10.0 run > 10.0"]
    shapes = [("Metal2", 0, 0, 12, 12), ("Metal2", 12.7, 0, 13.2, 12)]
    assert misses(write(tmp_path, shapes, "clear")) == {}


def test_topmetal2_long_wide_run_needs_5(tmp_path):
    shapes = [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 10, 0, 16, 60)]
    assert rule_names(misses(write(tmp_path, shapes))) == ["TopMetal2 space 5.0 beside width > 5.0 run > 50.0"]
    shapes = [("TopMetal2", 0, 0, 6, 40), ("TopMetal2", 10, 0, 16, 40)]
    assert misses(write(tmp_path, shapes, "short")) == {}


# ============================================================================
# Missing and unreadable input
# ============================================================================

def test_missing_gds_fails(tmp_path):
    assert layout_rules.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is no stream")
    assert layout_rules.main([str(path)]) == 1


def test_no_file_named_fails():
    assert layout_rules.main([]) != 0


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.check(path)
