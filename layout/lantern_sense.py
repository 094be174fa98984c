# ----------------------------------------------------------------------------
# lantern_sense.py    top cell with its pins and LEF abstract
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db

import kit
import ls_amplifier

GDS = "../build/gds/{}.gds"

# ============================================================================
# Placement, um
# ============================================================================
# ls_network stands right of ls_amplifier, its pin stubs (on its left edge,
# near the top) facing the amplifier's INP, INN and OUT.
AMPLIFIER = (0.0, 0.0)
GAP       = 9.0
NETWORK_Y = 9.71

# ls_network pin stubs on Metal2 (block y), 0.6 um high
NETWORK_PIN = {"INN": 195.8, "INP": 197.0, "OUT": 198.2,
               "SENSE_N": 199.4, "SENSE_P": 200.6, "VREF": 201.8}
NETWORK_LEFT = -2.3
NETWORK_VSS = (45.4, 203.69)

# Metal3 column of each net, left of ls_network's edge; the amplifier's OUT
# rises 5 um clear of INP
COLUMN = {"OUT_AMPLIFIER": 8.0, "OUT": 4.2, "SENSE_N": 3.0, "INP": 3.0, "SENSE_P": 1.8,
          "INN": 0.6, "VREF": 0.6}
SIGNAL_WIDTH = 0.4
PIN_DEPTH = 0.8
VSS_ROW_DROP = 0.42

# pins of the top cell, all on Metal3 at the top edge
DIRECTION = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
             "SENSE_P": ("INPUT", "ANALOG"), "SENSE_N": ("INPUT", "ANALOG"),
             "VREF": ("INPUT", "ANALOG"), "OUT": ("OUTPUT", "ANALOG"),
             "EN": ("INPUT", "SIGNAL")}

# layers of the obstructions, named as in GDS and the kit's LEF alike
LEF_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# routers may not pass over the blocks on the lower two metals
BLOCKED = ("Metal1", "Metal2")


def draw(path):
    block = kit.Block("lantern_sense")
    amplifier = block.place(GDS.format("ls_amplifier"), *AMPLIFIER)
    left = amplifier.right + GAP
    network = block.place(GDS.format("ls_network"), left - NETWORK_LEFT, NETWORK_Y)
    top = max(amplifier.top, network.top)
    pins = {}

    def pin_y(net):
        return NETWORK_PIN[net] + NETWORK_Y

    def column(net):
        return left - COLUMN[net]

    def pin(net, x1, x2):
        box = block.rect("Metal3", x1, top - PIN_DEPTH, x2, top)
        block.label("Metal3", net, (x1 + x2) / 2, top - PIN_DEPTH / 2)
        pins[net] = box

    def stub(net):
        """Metal2 extension of an ls_network pin stub out to its column."""
        x, y = column(net), pin_y(net)
        block.rect("Metal2", x - 0.2, y - 0.3, left + 0.3, y + 0.3)
        block.stack(x, y, "Metal2", "Metal3")
        return x, y

    # ========================================================================
    # INP and INN from the amplifier edge to ls_network
    # ========================================================================
    lengths = {}
    for net in ("INP", "INN"):
        row = ls_amplifier.PAIR_ROW[net] + AMPLIFIER[1]
        x, y = stub(net)
        block.run("Metal4", amplifier.right - 0.2, row, x, row, ls_amplifier.PAIR_WIDTH)
        block.stack(x, row, "Metal3", "Metal4")
        block.run("Metal3", x, row, x, y, ls_amplifier.PAIR_WIDTH)
        lengths[net] = (ls_amplifier.pair_length(net, x) + (y - row) + (left - x))
    if abs(lengths["INP"] - lengths["INN"]) > 1e-6:
        raise RuntimeError(f"INP and INN runs differ: {lengths}")

    # ========================================================================
    # Sensed inputs and VREF straight up to the top edge
    # ========================================================================
    for net in ("SENSE_N", "SENSE_P", "VREF"):
        x, y = stub(net)
        block.run("Metal3", x, y, x, top - 0.2, SIGNAL_WIDTH)
        pin(net, x - SIGNAL_WIDTH / 2, x + SIGNAL_WIDTH / 2)

    # ========================================================================
    # OUT: the amplifier and R4 meet only at the pin
    # ========================================================================
    row = ls_amplifier.OUT_ROW + AMPLIFIER[1]
    width = ls_amplifier.OUT_WIDTH
    x = column("OUT_AMPLIFIER")
    block.run("Metal4", amplifier.right - width / 2, row, x, row, width)
    block.stack(x, row, "Metal3", "Metal4", count=2)
    block.run("Metal3", x, row, x, top - width / 2, width)
    feedback_x, y = stub("OUT")
    block.run("Metal3", feedback_x, y, feedback_x, top - 0.2, SIGNAL_WIDTH)
    pin("OUT", x - width / 2, feedback_x + SIGNAL_WIDTH / 2)

    # ========================================================================
    # VDD, VSS and EN carried up from the amplifier's pins
    # ========================================================================
    shapes, bounds = kit.labelled_metal(GDS.format("ls_amplifier"), "Metal3")
    band = db.Region(db.DBox(bounds.left, bounds.top - PIN_DEPTH,
                             bounds.right, bounds.top).to_itype(kit.DBU))
    for net in ("VDD", "VSS", "EN"):
        span = (shapes[net] & band).bbox().to_dtype(kit.DBU)
        x1, x2 = span.left + AMPLIFIER[0], span.right + AMPLIFIER[0]
        block.rect("Metal3", x1, amplifier.top - PIN_DEPTH, x2, top)
        pin(net, x1, x2)

    # ls_network's substrate ring joins VSS along the top edge on Metal4
    x, y = NETWORK_VSS[0] + left - NETWORK_LEFT, NETWORK_VSS[1] + NETWORK_Y
    block.stack(x, y, "Metal1", "Metal4")
    vss = pins["VSS"]
    row = top - VSS_ROW_DROP
    block.run("Metal4", vss.center().x, row, x, row, 0.4)
    block.stack(vss.center().x, row, "Metal3", "Metal4")

    written = block.write(path)
    write_lef(block, pins, os.path.splitext(path)[0] + ".lef")
    return written


# ============================================================================
# LEF abstract
# ============================================================================

def write_lef(block, pins, path):
    layout, top = block.layout, block.top
    box = top.dbbox()
    if box.left != 0 or box.bottom != 0:
        raise RuntimeError(f"lantern_sense does not start at the origin: {box}")

    def rect(b):
        return f"RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;"

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {block.name}", "  CLASS BLOCK ;", f"  FOREIGN {block.name} 0 0 ;",
             "  ORIGIN 0 0 ;", f"  SIZE {box.width():.3f} BY {box.height():.3f} ;"]
    for net, shape in pins.items():
        direction, use = DIRECTION[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;",
                  "    PORT", "      LAYER Metal3 ;", f"        {rect(shape)}", "    END",
                  f"  END {net}"]

    lines.append("  OBS")
    pin_region = db.Region([shape.to_itype(layout.dbu) for shape in pins.values()])
    for name in LEF_LAYERS:
        metal = db.Region(top.begin_shapes_rec(block.layer(name))).merged()
        if metal.is_empty():
            continue
        lines.append(f"    LAYER {name} ;")
        if name in BLOCKED:
            lines.append(f"      {rect(box)}")
            continue
        if name == "Metal3":
            metal -= pin_region
        for polygon in metal.each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                lines.append(f"      {rect(piece.bbox().to_dtype(layout.dbu))}")
    lines += ["  END", f"END {block.name}", "", "END LIBRARY", ""]
    with open(path, "w") as lef:
        lef.write("\n".join(lines))
    return path


if __name__ == "__main__":
    print(draw(sys.argv[1] if len(sys.argv) > 1 else "../build/gds/lantern_sense.gds"))
