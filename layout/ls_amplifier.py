# ----------------------------------------------------------------------------
# ls_amplifier.py    amplifier assembly of the four drawn blocks
# ----------------------------------------------------------------------------
import sys

import kit

GDS = "../build/gds/{}.gds"

# ============================================================================
# Placement, origin of each block in the assembly, um
# ============================================================================
# ls_gain at the bottom left with its Metal3 column facing ls_output, ls_bias
# above ls_gain, ls_reference across the top. The band between ls_gain and
# ls_bias carries the bias lines on Metal4.
GAIN      = (0.6, 0.5)
OUTPUT    = (66.5, -0.87)
BIAS      = (5.0, 186.51)
REFERENCE = (2.03, 195.6)

TOP = 209.7

# ls_gain's Metal3 column moves with the width of the block, so its tracks
# are read from the labels of the built GDS rather than typed in
GAIN_NETS = ["VSS", "VDD", "VN1", "VN2", "VNF", "VPF", "VP1", "VP2", "INP", "INN",
             "GP", "GN", "CP", "CN"]

# ls_bias Metal3 lines (block x) and the bottom of each line
BIAS_LINE = {"VN1": (-3.0, -62.13), "VN2": (-2.2, -42.73), "VNF": (-1.4, -79.71),
             "VP1": (18.0, -63.73), "VP2": (20.4, -65.33)}

# ls_bias Metal2 ports without a line, where a via lands (block x, y)
BIAS_TAP = {"VPF": (10.0, -61.18), "PBIAS": (18.03, -8.0),
            "ENABLE": (23.0, -64.38), "DISABLE": (13.0, -26.38)}
BIAS_VDD = (29.22, -2.51)
BIAS_VSS = (-4.5, -56.51)

# ls_reference Metal2 lines, Metal1 PBIAS line and rails (block y)
REFERENCE_LINE = {"ENABLE": 10.0, "DISABLE": 2.3, "EN": 3.3}
REFERENCE_PBIAS = (21.0, 6.35)
REFERENCE_VDD = 12.7
REFERENCE_VSS = -2.41

# ls_output ports (block coordinates)
OUTPUT_STUB = {"VPF": 91.88, "VNF": 53.38, "ENABLE": 67.95, "DISABLE": 58.05}
OUTPUT_GATE = {"GP": 1.3, "GN": 2.7}
OUTPUT_OUT = (19.0, 64.1)
OUTPUT_VDD = (8.0, 66.2)
OUTPUT_VSS = (10.5, 126.89)

# ============================================================================
# Routing plan, assembly um
# ============================================================================
# Metal4 rows of the band: bias line, then ls_gain track
BAND = {"VP2": 99.6, "VP1": 100.4, "VPF": 101.2, "VNF": 102.0, "VN2": 102.8, "VN1": 103.6,
        "VDD": 104.4, "VSS": 105.6}

# Metal3 channel between ls_gain and ls_output, one track for each ls_output input
CHANNEL = {"VPF": 62.8, "VNF": 63.6, "ENABLE": 64.4, "DISABLE": 65.2}

# Metal4 rows from ls_gain's column to ls_output
GATE_ROW = {"GP": 45.0, "GN": 47.0}
CN_ROW = 29.0
CN_DROP = 75.0

# Supply trunks on Metal3: A feeds ls_gain, ls_bias and ls_reference, B feeds
# ls_output alone, so that the output current stays out of the A wiring. They
# meet only at the pins.
TRUNK = {"VDD_A": 36.35, "VDD_B": 38.35, "VSS_A": 40.65, "VSS_B": 42.65}
TRUNK_WIDTH = 1.5
OUTPUT_VDD_COLUMN = 74.5
OUTPUT_VSS_COLUMN = 77.0
VDD_B_ROW = 186.0
VSS_B_ROW = 184.0
PIN_DEPTH = 0.8

# Output run on Metal3 then Metal4 to the right edge
OUT_WIDTH = 1.0
OUT_ROW = 128.0

# INP and INN leave the top of the ls_gain column as a pair. INN steps 2.5 um
# right above the band and the rows lie 3 um apart, which keeps the coupling
# between the two inputs small. INP takes the outer path, so INN dips 1.1 um
# on Metal3 to make up the 2.2 um; lantern_sense.py checks that the whole
# runs are equal.
PAIR_ROW = {"INP": 152.4, "INN": 149.4}
PAIR_STEP = {"INN": (107.0, 2.5)}
PAIR_WIDTH = 0.3
DIP_X = (100.0, 101.5)
DIP_DEPTH = 1.1

EN_COLUMN = 78.0


def at(origin, x, y):
    return origin[0] + x, origin[1] + y


def gain_tracks(path=GDS.format("ls_gain")):
    """{net: (x, top)} of each labelled Metal3 track of ls_gain, and the block's top, um."""
    shapes, bounds = kit.labelled_metal(path, "Metal3")
    missing = set(GAIN_NETS) - set(shapes)
    if missing:
        raise RuntimeError(f"ls_gain has no Metal3 track for {sorted(missing)}")
    tracks = {}
    for net in GAIN_NETS:
        box = shapes[net].bbox().to_dtype(kit.DBU)
        tracks[net] = ((box.left + box.right) / 2, box.top)
    return tracks, bounds.top


def right_edge(bounds):
    return max(box.right for box in bounds)


def draw(path):
    block = kit.Block("ls_amplifier")
    bounds = [block.place(GDS.format("ls_gain"), *GAIN),
              block.place(GDS.format("ls_output"), *OUTPUT),
              block.place(GDS.format("ls_bias"), *BIAS),
              block.place(GDS.format("ls_reference"), *REFERENCE)]
    edge = right_edge(bounds)
    tracks, _ = gain_tracks()

    def track(net):
        return at(GAIN, *tracks[net])

    # ========================================================================
    # Bias lines across the band
    # ========================================================================
    # VPF has no Metal3 line in ls_bias, so one drops from its Metal2 port
    for net in ["VN1", "VN2", "VNF", "VP1", "VP2", "VPF"]:
        if net in BIAS_LINE:
            x, bottom = at(BIAS, *BIAS_LINE[net])
        else:
            x, bottom = at(BIAS, *BIAS_TAP[net])
            block.stack(x, bottom, "Metal2", "Metal3", bottom_pad=False)
        row = BAND[net]
        block.run("Metal3", x, bottom, x, row, 0.3)
        block.stack(x, row, "Metal3", "Metal4")
        gain_x, top = track(net)
        block.run("Metal3", gain_x, top, gain_x, row, 0.3)
        block.stack(gain_x, row, "Metal3", "Metal4")
        block.run("Metal4", x, row, gain_x, row, 0.3)

    # VPF and VNF continue from their ls_gain tracks to the channel
    for net in ("VPF", "VNF"):
        block.run("Metal4", track(net)[0], BAND[net], CHANNEL[net], BAND[net], 0.3)

    # ========================================================================
    # ls_output inputs up the channel
    # ========================================================================
    for net, stub in OUTPUT_STUB.items():
        x = CHANNEL[net]
        _, y = at(OUTPUT, 0.0, stub)
        block.rect("Metal1", x, y - 0.15, OUTPUT[0] + 0.2, y + 0.15)
        block.stack(x, y, "Metal1", "Metal3")
        if net in ("VPF", "VNF"):
            block.run("Metal3", x, y, x, BAND[net], 0.3)
            block.stack(x, BAND[net], "Metal3", "Metal4")

    # ENABLE and DISABLE: channel track from ls_output up to ls_reference,
    # with a row across to ls_bias on the way
    for net in ("ENABLE", "DISABLE"):
        x = CHANNEL[net]
        _, stub = at(OUTPUT, 0.0, OUTPUT_STUB[net])
        _, line = at(REFERENCE, 0.0, REFERENCE_LINE[net])
        block.run("Metal3", x, stub, x, line, 0.3)
        block.stack(x, line, "Metal2", "Metal3", bottom_pad=False)
        tap_x, row = at(BIAS, *BIAS_TAP[net])
        block.stack(tap_x, row, "Metal2", "Metal4", bottom_pad=False)
        block.run("Metal4", tap_x, row, x, row, 0.3)
        block.stack(x, row, "Metal3", "Metal4")

    # ========================================================================
    # Gate drives and compensation node to ls_output
    # ========================================================================
    for net, row in GATE_ROW.items():
        gain_x, _ = track(net)
        output_x, _ = at(OUTPUT, OUTPUT_GATE[net], 0.0)
        block.stack(gain_x, row, "Metal3", "Metal4")
        block.run("Metal4", gain_x, row, output_x, row, 0.4)
        block.stack(output_x, row, "Metal2", "Metal4", bottom_pad=False)

    gain_x, _ = track("CN")
    block.stack(gain_x, CN_ROW, "Metal3", "Metal4")
    block.run("Metal4", gain_x, CN_ROW, CN_DROP, CN_ROW, 0.4)
    block.stack(CN_DROP, CN_ROW, "Metal4", "Metal5")

    # ========================================================================
    # PBIAS from ls_reference down to ls_bias
    # ========================================================================
    x, top = at(REFERENCE, *REFERENCE_PBIAS)
    _, bottom = at(BIAS, *BIAS_TAP["PBIAS"])
    block.stack(x, top, "Metal1", "Metal3")
    block.stack(x, bottom, "Metal2", "Metal3", bottom_pad=False)
    block.run("Metal3", x, bottom, x, top, 0.3)

    # ========================================================================
    # Supplies
    # ========================================================================
    # trunk A: ls_gain tracks across the band, ls_bias spines, ls_reference rails
    vdd_a, vss_a = TRUNK["VDD_A"], TRUNK["VSS_A"]
    block.run("Metal3", vdd_a, BAND["VDD"], vdd_a, TOP - TRUNK_WIDTH / 2, TRUNK_WIDTH)
    block.run("Metal3", vss_a, BAND["VSS"], vss_a, TOP - TRUNK_WIDTH / 2, TRUNK_WIDTH)
    for net, trunk in (("VDD", vdd_a), ("VSS", vss_a)):
        gain_x, top = track(net)
        row = BAND[net]
        block.run("Metal3", gain_x, top, gain_x, row, 0.3)
        block.stack(gain_x, row, "Metal3", "Metal4")
        block.stack(trunk, row, "Metal3", "Metal4", count=2)
        block.run("Metal4", gain_x, row, trunk, row, 0.4)

    x, y = at(BIAS, *BIAS_VDD)
    block.stack(x, y, "Metal1", "Metal3", count=2)
    block.run("Metal3", x, y, vdd_a, y, 0.8)
    x, y = at(BIAS, *BIAS_VSS)
    block.stack(x, y, "Metal1", "Metal4", count=2)
    block.run("Metal4", x, y, vss_a, y, 0.8)
    block.stack(vss_a, y, "Metal3", "Metal4", count=2)

    _, y = at(REFERENCE, 0.0, REFERENCE_VDD)
    block.stack(vdd_a, y, "Metal1", "Metal3", count=2)
    _, y = at(REFERENCE, 0.0, REFERENCE_VSS)
    block.stack(vss_a, y, "Metal1", "Metal3", count=2)

    # trunk B: ls_output's own strap, from its VDD strap and its top tie row
    for net, source, column, row in (("VDD", OUTPUT_VDD, OUTPUT_VDD_COLUMN, VDD_B_ROW),
                                     ("VSS", OUTPUT_VSS, OUTPUT_VSS_COLUMN, VSS_B_ROW)):
        trunk = TRUNK[f"{net}_B"]
        _, y = at(OUTPUT, *source)
        block.stack(column, y, "Metal1", "Metal3", count=2)
        block.run("Metal3", column, y, column, row, TRUNK_WIDTH)
        block.stack(column, row, "Metal3", "Metal4", count=2)
        block.run("Metal4", column, row, trunk, row, TRUNK_WIDTH)
        block.stack(trunk, row, "Metal3", "Metal4", count=2)
        block.run("Metal3", trunk, row, trunk, TOP - TRUNK_WIDTH / 2, TRUNK_WIDTH)

    # pins join A and B at the top edge
    for net, left, right in (("VDD", "VDD_A", "VDD_B"), ("VSS", "VSS_A", "VSS_B")):
        x1 = TRUNK[left] - TRUNK_WIDTH / 2
        x2 = TRUNK[right] + TRUNK_WIDTH / 2
        block.rect("Metal3", x1, TOP - PIN_DEPTH, x2, TOP)
        block.label("Metal3", net, (x1 + x2) / 2, TOP - PIN_DEPTH / 2)

    # ========================================================================
    # EN pin
    # ========================================================================
    x, y = at(REFERENCE, EN_COLUMN, REFERENCE_LINE["EN"])
    block.stack(x, y, "Metal2", "Metal3", bottom_pad=False)
    block.run("Metal3", x, y, x, TOP - 0.2, 0.4)
    block.label("Metal3", "EN", x, TOP - PIN_DEPTH / 2)

    # ========================================================================
    # OUT to the right edge
    # ========================================================================
    x, y = at(OUTPUT, *OUTPUT_OUT)
    block.run("Metal3", x, y, x, OUT_ROW, OUT_WIDTH)
    block.stack(x, OUT_ROW, "Metal3", "Metal4", count=2)
    block.run("Metal4", x, OUT_ROW, edge - OUT_WIDTH / 2, OUT_ROW, OUT_WIDTH)
    block.label("Metal4", "OUT", edge - 0.3, OUT_ROW)

    # ========================================================================
    # INP and INN pair to the right edge
    # ========================================================================
    for net in ("INP", "INN"):
        x, top = track(net)
        row = PAIR_ROW[net]
        if net in PAIR_STEP:
            step_y, step = PAIR_STEP[net]
            block.run("Metal3", x, top, x, step_y, PAIR_WIDTH)
            block.stack(x, step_y, "Metal3", "Metal4")
            block.run("Metal4", x, step_y, x + step, step_y, PAIR_WIDTH)
            x, top = x + step, step_y
            block.stack(x, step_y, "Metal3", "Metal4")
        block.run("Metal3", x, top, x, row, PAIR_WIDTH)
        block.stack(x, row, "Metal3", "Metal4")
        pieces = [(x, edge - PAIR_WIDTH / 2)]
        if net == "INN":
            left, right = DIP_X
            pieces = [(x, left), (right, edge - PAIR_WIDTH / 2)]
            for dip_x in DIP_X:
                block.stack(dip_x, row, "Metal3", "Metal4")
                block.stack(dip_x, row - DIP_DEPTH, "Metal3", "Metal4")
                block.run("Metal3", dip_x, row, dip_x, row - DIP_DEPTH, PAIR_WIDTH)
            block.run("Metal4", left, row - DIP_DEPTH, right, row - DIP_DEPTH, PAIR_WIDTH)
        for start, end in pieces:
            block.run("Metal4", start, row, end, row, PAIR_WIDTH)
        block.label("Metal4", net, edge - 0.3, row)

    return block.write(path)


def pair_length(net, end_x):
    """Centre-line length of one pair run from the top of ls_gain to end_x, um."""
    tracks, top = gain_tracks()
    x, _ = at(GAIN, *tracks[net])
    gain_top = GAIN[1] + top
    length = (PAIR_ROW[net] - gain_top) + (end_x - x)
    return length + (2 * DIP_DEPTH if net == "INN" else 0.0)


if __name__ == "__main__":
    print(draw(sys.argv[1] if len(sys.argv) > 1 else "../build/gds/ls_amplifier.gds"))
