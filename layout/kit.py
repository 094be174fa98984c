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
DBU = 0.001

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS   = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# cut square, cut space and pad margin of the own via stacks
CUT_SIDE   = 0.19
CUT_SPACE  = 0.22
PAD_MARGIN = 0.10


def um(value):
    """Database units (1 nm) from micrometres."""
    return int(round(value * 1000))


def labelled_metal(path, metal):
    """{label: merged metal Region under it} of the labels in a built GDS's
    top cell on one metal, in database units."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()
    layer, _ = LAYERS[metal]
    merged = db.Region(cell.begin_shapes_rec(layout.layer(layer, 0))).merged()
    found = {}
    for shape in cell.shapes(layout.layer(layer, LABEL_PURPOSE)).each():
        if not shape.is_text():
            continue
        point = db.Point(shape.text.x, shape.text.y)
        hits = [polygon for polygon in merged.each() if polygon.inside(point)]
        if len(hits) != 1:
            raise RuntimeError(f"{path}: label {shape.text_string} is on {len(hits)} {metal} shapes")
        found[shape.text_string] = db.Region(hits[0])
    return found, cell.dbbox()


class Block:
    """One top cell with PCell placement, rectangles and port labels."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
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

    def place(self, path, x, y):
        """Place the top cell of a built GDS with its origin at (x, y) um."""
        source = db.Layout()
        source.read(path)
        if source.dbu != self.layout.dbu:
            raise RuntimeError(f"{path}: database unit {source.dbu}, not {self.layout.dbu}")
        cell = self.layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        trans = db.DCplxTrans(1.0, 0, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def run(self, metal, x1, y1, x2, y2, width):
        """Straight horizontal or vertical wire between two centre points, um."""
        if x1 != x2 and y1 != y2:
            raise ValueError(f"{metal} run ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        half = width / 2
        return self.rect(metal, min(x1, x2) - half, min(y1, y2) - half,
                         max(x1, x2) + half, max(y1, y2) + half)

    def stack(self, x, y, bottom, top, count=1, bottom_pad=True):
        """Via array of count x count cuts from bottom to top metal at (x, y) um.

        Every metal gets a square pad; bottom_pad=False leaves the bottom one
        out where the cut lands on a narrow line of a placed block.
        """
        span = count * CUT_SIDE + (count - 1) * CUT_SPACE
        half = span / 2 + PAD_MARGIN
        metals = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in metals[0 if bottom_pad else 1:]:
            self.rect(metal, x - half, y - half, x + half, y + half)
        for metal in metals[:-1]:
            for column in range(count):
                for row in range(count):
                    left = x - span / 2 + column * (CUT_SIDE + CUT_SPACE)
                    low = y - span / 2 + row * (CUT_SIDE + CUT_SPACE)
                    self.rect(CUTS[metal], left, low, left + CUT_SIDE, low + CUT_SIDE)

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

