# ----------------------------------------------------------------------------
# ls_output.py    class-AB output stage and MIM array
# ----------------------------------------------------------------------------
import sys

import kit

OUTP   = {"w": "65u",  "l": "0.5u", "ng": 10}
OUTN   = {"w": "7.8u", "l": "0.5u", "ng": 6}
FLOAT  = {"w": "10u",  "l": "0.5u", "ng": 1}
SWITCH = {"w": "0.5u", "l": "0.5u", "ng": 1}
CMIM   = {"w": "58u",  "l": "58u"}
PTAP   = {"w": "0.78u", "l": "0.78u"}
NTAP   = {"w": "1u",   "l": "1u"}

FINGER_PITCH = 0.88
STRIP_WIDTH  = 0.16

# device origins, gain stage to the left
DEVICE_X   = 5.0
OUTP_Y     = 68.0
FLOATP_Y   = 81.5
OUTN_Y     = 58.0
FLOATN_Y   = 43.0

# left Metal2 tracks
GP_TRACK   = 1.3
GN_TRACK   = 2.7
TRACK_HALF = 0.3

# power-down switches, drains under their gate tracks
SWGP_X     = GP_TRACK - 0.15
SWGP_Y     = OUTP_Y - 1.0
SWGN_X     = GN_TRACK - 1.03
SWGN_Y     = OUTN_Y - 0.9

# right-hand VSS column and OUT trunk
VSS_COLUMN = DEVICE_X + 10.9
OUT_TRUNK  = DEVICE_X + 14.0

# MIM array, filled by column from the bottom, every bottom plate on CN
CAP_UNITS  = 2
CAP_ROWS   = 2
CAP_X      = 25.0
CAP_Y      = 4.0
CAP_SIDE   = 58.0
CAP_PITCH  = 62.2
PLATE_EDGE = 0.6
CN_STRAP_Y = 25.0

TIE_STEP   = 2.0


def strip_x(index):
    return index * FINGER_PITCH + 0.07


def gate_bar(block, x, y, width, fingers, metal_left=None, metal_right=None):
    """Poly bar over the gate ends at y = width + 0.18, one contact per finger."""
    first = x + 0.34
    last = x + 0.34 + (fingers - 1) * FINGER_PITCH + 0.5
    block.rect("GatPoly", first, y + width + 0.10, last, y + width + 0.62)
    for finger in range(fingers):
        centre = x + 0.59 + finger * FINGER_PITCH
        block.contact(centre, y + width + 0.38)
    left = metal_left if metal_left is not None else first + 0.10
    right = metal_right if metal_right is not None else last - 0.10
    block.rect("Metal1", left, y + width + 0.23, right, y + width + 0.53)
    return y + width + 0.38


def switch_gate(block, x, y, net):
    """Poly tab and contact above a one-finger switch, Metal1 out to the left edge."""
    block.rect("GatPoly", x + 0.34, y + 0.5, x + 0.84, y + 1.12)
    block.contact(x + 0.59, y + 0.95)
    block.rect("Metal1", 0.0, y + 0.80, x + 0.74, y + 1.10)
    block.label("Metal1", net, 0.3, y + 0.95)


def draw(path):
    block = kit.Block("ls_output")
    columns = -(-CAP_UNITS // CAP_ROWS)
    top_x = CAP_X + (columns - 1) * CAP_PITCH + CAP_SIDE + PLATE_EDGE
    tie_bottom = CAP_Y - PLATE_EDGE - 2.5
    tie_top = CAP_Y + CAP_PITCH + CAP_SIDE + PLATE_EDGE + 1.7
    tie_right = top_x + 1.7

    # ========================================================================
    # Output PMOS in the VDD well
    # ========================================================================
    x, y = DEVICE_X, OUTP_Y
    block.pcell("pmos", x, y, **OUTP)
    bar_y = gate_bar(block, x, y, 6.5, 10, metal_left=GP_TRACK - TRACK_HALF)
    block.via("Metal1", "Metal2", GP_TRACK, bar_y, columns=1, rows=2)
    for index in range(0, 11, 2):
        block.rect("Metal1", x + strip_x(index), y - 1.2, x + strip_x(index) + STRIP_WIDTH, y)
    block.rect("Metal1", x - 0.3, y - 2.4, x + 9.4, y - 1.2)
    # nBuLay of ntaps on one net keeps 1.5 um (NBL.b)
    for column in range(3):
        block.pcell("ntap1", x + 0.5 + column * 3.5, y - 2.3, **NTAP)
    block.rect("NWell", x - 0.6, y - 2.7, x + 9.7, y + 7.3)
    for index in range(1, 11, 2):
        block.via("Metal1", "Metal2", x + strip_x(index) + 0.08, y + 3.25, columns=1, rows=4)
    block.rect("Metal2", x - 0.1, y + 2.0, OUT_TRUNK + 1.0, y + 4.5)
    block.label("Metal1", "VDD", x + 4.5, y - 1.8)

    # ========================================================================
    # Output NMOS
    # ========================================================================
    x, y = DEVICE_X, OUTN_Y
    block.pcell("nmos", x, y, **OUTN)
    gn_row = gate_bar(block, x, y, 1.3, 6, metal_left=GN_TRACK - TRACK_HALF)
    block.via("Metal1", "Metal2", GN_TRACK, gn_row, columns=1, rows=2)
    for index in range(0, 7, 2):
        block.rect("Metal1", x + strip_x(index), y - 1.2, x + strip_x(index) + STRIP_WIDTH, y)
    block.rect("Metal1", x - 0.3, y - 2.4, VSS_COLUMN + 1.0, y - 1.2)
    for column in range(5):
        block.pcell("ptap1", x + column * 2.0, y - 2.19, **PTAP)
    for index in range(1, 7, 2):
        block.via("Metal1", "Metal2", x + strip_x(index) + 0.08, y + 0.65, columns=1, rows=2)
    block.rect("Metal2", x - 0.1, y + 0.2, OUT_TRUNK + 1.0, y + 1.1)

    # ========================================================================
    # Right floating source
    # ========================================================================
    # Left strip is the drain (GN), right strip the source (GP), which also
    # ties the PMOS's own well.
    x, y = DEVICE_X, FLOATP_Y
    block.pcell("pmos", x, y, **FLOAT)
    bar_y = gate_bar(block, x, y, 10.0, 1, metal_left=0.0, metal_right=x + 1.0)
    block.label("Metal1", "VPF", 0.3, bar_y)
    block.rect("Metal1", GN_TRACK - TRACK_HALF, y + 4.7, x + 0.23, y + 5.3)
    block.via("Metal1", "Metal2", GN_TRACK, y + 5.0, columns=1, rows=2)
    block.rect("Metal1", x + 0.95, y - 1.2, x + 1.11, y)
    block.rect("Metal1", GP_TRACK - TRACK_HALF, y - 2.4, x + 1.5, y - 1.2)
    block.pcell("ntap1", x + 0.4, y - 2.3, **NTAP)
    block.via("Metal1", "Metal2", GP_TRACK, y - 1.8, columns=1, rows=2)
    block.rect("NWell", x - 0.5, y - 2.7, x + 1.9, y + 10.8)

    x, y = DEVICE_X, FLOATN_Y
    block.pcell("nmos", x, y, **FLOAT)
    bar_y = gate_bar(block, x, y, 10.0, 1, metal_left=0.0, metal_right=x + 1.0)
    block.label("Metal1", "VNF", 0.3, bar_y)
    block.rect("Metal1", GP_TRACK - TRACK_HALF, y + 4.7, x + 0.23, y + 5.3)
    block.via("Metal1", "Metal2", GP_TRACK, y + 5.0, columns=1, rows=2)
    block.rect("Metal1", x + 0.95, y - 1.2, x + 1.11, y)
    block.rect("Metal1", GN_TRACK - TRACK_HALF, y - 2.4, x + 1.5, y - 1.2)
    block.via("Metal1", "Metal2", GN_TRACK, y - 1.8, columns=1, rows=2)

    # ========================================================================
    # Power-down switches
    # ========================================================================
    # The PMOS shares the output PMOS well and VDD strap, its drain taking a
    # via straight up into the GP track. The NMOS drain runs up into the GN
    # via of the output NMOS gate bar, its source down to the VSS strap.
    # The straps and the well neck are kept narrow where they pass under the
    # GN track, so that they add little capacitance to GN.
    x, y = SWGP_X, SWGP_Y
    block.pcell("pmos", x, y, **SWITCH)
    switch_gate(block, x, y, "ENABLE")
    block.via("Metal1", "Metal2", GP_TRACK, y + 0.25, columns=1, rows=2)
    block.rect("Metal1", x + 0.95, OUTP_Y - 1.5, DEVICE_X - 0.3, OUTP_Y - 1.2)
    block.rect("Metal1", x + 0.95, OUTP_Y - 1.2, x + 1.11, y)
    block.rect("NWell", x - 0.35, y - 0.35, DEVICE_X - 0.5, y + 0.85)

    x, y = SWGN_X, SWGN_Y
    block.pcell("nmos", x, y, **SWITCH)
    switch_gate(block, x, y, "DISABLE")
    block.rect("Metal1", x + 0.95, y + 0.5, x + 1.11, gn_row)
    block.rect("Metal1", x + 0.07, OUTN_Y - 1.5, DEVICE_X - 0.3, OUTN_Y - 1.2)
    block.rect("Metal1", x + 0.07, OUTN_Y - 1.2, x + 0.23, y)

    # ========================================================================
    # Gate tracks and OUT trunk
    # ========================================================================
    track_bottom = FLOATN_Y - 2.4
    track_top = FLOATP_Y + 5.5
    for centre, net in ((GP_TRACK, "GP"), (GN_TRACK, "GN")):
        block.rect("Metal2", centre - TRACK_HALF, track_bottom, centre + TRACK_HALF, track_top)
        block.label("Metal2", net, centre, track_bottom + 0.4)

    gap_y = CAP_Y + CAP_SIDE + PLATE_EDGE + (CAP_PITCH - CAP_SIDE - 2 * PLATE_EDGE) / 2
    block.rect("Metal2", OUT_TRUNK - 1.0, OUTN_Y + 0.2, OUT_TRUNK + 1.0, OUTP_Y + 4.5)
    block.via("Metal2", "TopMetal1", OUT_TRUNK, gap_y, columns=2, rows=2)

    # ========================================================================
    # MIM array
    # ========================================================================
    # Top plates (TopMetal1) are OUT, bottom plates (Metal5) CN. Metal5
    # bridges join each unit to the one above it and to the one on its right.
    units = [(index // CAP_ROWS, index % CAP_ROWS) for index in range(CAP_UNITS)]
    for column, row in units:
        x, y = CAP_X + column * CAP_PITCH, CAP_Y + row * CAP_PITCH
        block.pcell("cmim", x, y, **CMIM)
        if (column, row + 1) in units:
            block.rect("Metal5", x + 5.0, y + CAP_SIDE, x + CAP_SIDE - 5.0, y + CAP_PITCH)
        if (column + 1, row) in units:
            block.rect("Metal5", x + CAP_SIDE, y + 5.0, x + CAP_PITCH, y + CAP_SIDE - 5.0)

    right_edge = CAP_X + (columns - 1) * CAP_PITCH + CAP_SIDE
    top_edge = CAP_Y + CAP_PITCH + CAP_SIDE
    block.rect("TopMetal1", OUT_TRUNK - 1.5, gap_y - 5.0, right_edge - 1.0, gap_y + 5.0)
    for column in range(columns - 1):
        left = CAP_X + column * CAP_PITCH + CAP_SIDE - 1.0
        block.rect("TopMetal1", left, CAP_Y + 1.0, left + CAP_PITCH - CAP_SIDE + 2.0, top_edge - 1.0)
    block.label("TopMetal1", "OUT", OUT_TRUNK, gap_y)

    block.rect("Metal5", 0.0, CN_STRAP_Y, CAP_X, CN_STRAP_Y + 10.0)
    block.label("Metal5", "CN", 0.5, CN_STRAP_Y + 5.0)

    # ========================================================================
    # Substrate ties
    # ========================================================================
    # Rows above and below the array and a column on its right keep the
    # plates' substrate capacitance on VSS. The inner column serves the NMOS.
    x = DEVICE_X - 0.5
    while x + 0.78 <= tie_right:
        block.pcell("ptap1", x, tie_bottom, **PTAP)
        block.pcell("ptap1", x, tie_top, **PTAP)
        x += TIE_STEP
    y = tie_bottom + TIE_STEP
    while y + 0.78 <= tie_top - 1.0:
        block.pcell("ptap1", tie_right, y, **PTAP)
        if y + 0.78 < OUTN_Y - 1.3:
            block.pcell("ptap1", VSS_COLUMN, y, **PTAP)
        y += TIE_STEP
    for tie_y in (tie_bottom, tie_top):
        block.rect("Metal1", DEVICE_X - 0.5, tie_y + 0.09, tie_right + 0.78, tie_y + 0.69)
    block.rect("Metal1", tie_right + 0.09, tie_bottom + 0.09, tie_right + 0.69, tie_top + 0.69)
    block.rect("Metal1", VSS_COLUMN + 0.09, tie_bottom + 0.09, VSS_COLUMN + 0.69, OUTN_Y - 1.2)
    block.label("Metal1", "VSS", DEVICE_X, tie_bottom + 0.39)

    return block.write(path)


if __name__ == "__main__":
    print(draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ls_output.gds"))
