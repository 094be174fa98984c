# ----------------------------------------------------------------------------
# kit.py    SG13G2 PCells, layers and drawing primitives for layout scripts
# ----------------------------------------------------------------------------
import os
import sys
import tempfile

PDK_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402

# The kit's PCell library writes each preprocessed module under one fixed name
# in the temporary folder and deletes it after loading, so two builds at once
# remove each other's file. Each build loads it from a folder of its own.
with tempfile.TemporaryDirectory(prefix="pycells-") as private:
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
    finally:
        tempfile.tempdir = None

# ============================================================================
# Layers
# ============================================================================
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
LABEL_PURPOSE = 25


def um(value):
    """Database units (1 nm) from micrometres."""
    return int(round(value * 1000))


class Block:
    """One top cell with PCell placement, rectangles and port labels."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.variants = {}

    def layer(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def variant(self, device, **params):
        """One SG13_dev PCell variant, created once."""
        key = (device, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(device, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {device} {params} not created")
            self.variants[key] = cell
        return self.variants[key]

    def shapes(self, device, **params):
        """Boxes of one variant by layer name, in um, to find its terminals."""
        cell = self.variant(device, **params)
        found = {}
        for name in LAYERS:
            region = db.Region(cell.begin_shapes_rec(self.layer(name)))
            if not region.is_empty():
                found[name] = sorted((p.bbox().to_dtype(self.layout.dbu) for p in region.each()),
                                     key=lambda b: (b.left, b.bottom))
        return found

    def pcell(self, device, x, y, rotation=0, mirror=False, **params):
        """Place one SG13_dev PCell variant with its origin at (x, y) um."""
        cell = self.variant(device, **params)
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer)).insert(box)
        return box

    def terminals(self, device, x, **params):
        """Metal1 strip centres and gate spans in x of a variant placed at x um."""
        shapes = self.shapes(device, **params)
        strips = sorted({x + (box.left + box.right) / 2 for box in shapes["Metal1"]})
        gates = sorted({(x + box.left, x + box.right) for box in shapes["GatPoly"]})
        return strips, gates

    def contact(self, x, y):
        """One 0.16 um Cont square centred on (x, y) um."""
        return self.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def via(self, bottom, top, x, y, columns=1, rows=2):
        """Via stack from bottom metal to top metal, centred on (x, y) um."""
        return self.pcell("via_stack", x, y, b_layer=bottom, t_layer=top,
                          vn_columns=columns, vn_rows=rows)

    def label(self, metal, text, x, y):
        layer, _ = LAYERS[metal]
        index = self.layout.layer(layer, LABEL_PURPOSE)
        self.top.shapes(index).insert(db.DText(text, db.DTrans(x, y)))

    def write(self, path):
        # variants looked at but never placed would become extra top cells
        for cell in list(self.layout.top_cells()):
            if cell.cell_index() != self.top.cell_index():
                self.layout.delete_cell_rec(cell.cell_index())
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        return path

