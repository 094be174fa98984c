# ----------------------------------------------------------------------------
# ls_reference.py    beta-multiplier reference with start-up
# ----------------------------------------------------------------------------
import sys

import kit

# ============================================================================
# Devices
# ============================================================================
NMOS_UNIT  = {"w": "16u",   "l": "2u",  "ng": 1}
NMOS_PAIR  = {"w": "32u",   "l": "2u",  "ng": 2}
PMOS_UNIT  = {"w": "4u",    "l": "2u",  "ng": 1}
PMOS_PAIR  = {"w": "8u",    "l": "2u",  "ng": 2}
PULL_UP    = {"w": "0.15u", "l": "50u", "ng": 1}
HOLD       = {"w": "4u",    "l": "2u",  "ng": 1}
INJECT     = {"w": "1u",    "l": "1u",  "ng": 1}
RESISTOR   = {"w": "2u",    "l": "94u", "b": 0}

PTAP_SIDE  = 0.78
NTAP_SIDE  = 1.0

# ============================================================================
# Geometry, um
# ============================================================================
DEVICE_GAP   = 1.0      # active to active between PCells
NMOS_HEIGHT  = 16.0
PMOS_Y       = 21.5     # PMOS active bottom
PMOS_HEIGHT  = 4.0
NTAP_Y       = 26.7
NBAR_Y       = 16.65    # nbias gate bar centre
PBAR_Y       = 20.85    # PBIAS gate bar centre
DEGEN_Y      = -1.2     # degeneration Metal2 track
PTAP_Y       = -2.8     # substrate tie row bottom
RES_X        = 0.0
RES_Y        = -4.0     # resistor top edge
RES_LENGTH   = 94.0
LEFT_TIE_X   = -2.0
TIE_TOP      = 14.0
HOLD_X       = 26.0     # XMSU1
HOLD_Y       = 12.0
INJECT_X     = 30.0     # XMSU3
INJECT_Y     = 15.0
PULL_UP_X    = 29.0     # XMSU2
PULL_UP_Y    = 23.2
PULL_UP_TAB  = 45.0     # gate contact along the channel
STARTUP_Y    = 11.2
WELL_MARGIN  = 0.9
RIGHT_EDGE   = 95.2


def contact(block, x, y):
    """Poly contact with its Metal1 pad, centred on (x, y)."""
    block.contact(x, y)
    block.rect("Metal1", x - 0.15, y - 0.18, x + 0.15, y + 0.18)


def mos(block, kind, size, x, y):
    """Place a MOS with its active corner at (x, y); return strip centres and gate spans."""
    block.pcell(kind, x, y, **size)
    return block.terminals(kind, x, **size)


def strip(block, x, y1, y2):
    block.rect("Metal1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))


def gate_bar(block, gates, edge, bar_y):
    """Poly from each gate end at edge to a bar centred on bar_y, one contact per gate."""
    low, high = sorted((edge, bar_y + (0.25 if bar_y > edge else -0.25)))
    for left, right in gates:
        block.rect("GatPoly", left, low, right, high)
        block.contact((left + right) / 2, bar_y)
    block.rect("GatPoly", gates[0][0], bar_y - 0.25, gates[-1][1], bar_y + 0.25)


def dummy(block, kind, size, x, y, height, rail_y):
    """Dummy MOS with gate, source and drain tied on a Metal1 plate to the rail."""
    strips, gates = mos(block, kind, size, x, y)
    (left, right), = gates
    centre = (left + right) / 2
    if rail_y < y:
        edge, pad_y, plate = y, y - 0.55, (rail_y, y + 0.2)
    else:
        edge, pad_y, plate = y + height, y + height + 0.55, (y + height - 0.2, rail_y)
    block.rect("GatPoly", left, min(edge, pad_y - 0.25), right, max(edge, pad_y + 0.25))
    block.contact(centre, pad_y)
    block.rect("Metal1", strips[0] - 0.08, plate[0], strips[-1] + 0.08, plate[1])
    return x + 2.68


def draw(path):
    block = kit.Block("ls_reference")
    pitch_unit = 2.68 + DEVICE_GAP
    pitch_pair = 5.06 + DEVICE_GAP
    rail_y = PTAP_Y + PTAP_SIDE / 2
    vdd_y = NTAP_Y + NTAP_SIDE / 2

    # ========================================================================
    # NMOS array, dummy 2A 2B 1 2C 2D dummy
    # ========================================================================
    x = 0.0
    dummy(block, "nmos", NMOS_UNIT, x, 0.0, NMOS_HEIGHT, rail_y)
    x += pitch_unit
    left_strips, left_gates = mos(block, "nmos", NMOS_PAIR, x, 0.0)
    x += pitch_pair
    unit_strips, unit_gates = mos(block, "nmos", NMOS_UNIT, x, 0.0)
    x += pitch_unit
    right_strips, right_gates = mos(block, "nmos", NMOS_PAIR, x, 0.0)
    x += pitch_pair
    dummy(block, "nmos", NMOS_UNIT, x, 0.0, NMOS_HEIGHT, rail_y)
    array_right = x + 2.68
    gate_bar(block, left_gates + unit_gates + right_gates, NMOS_HEIGHT, NBAR_Y)

    # outer strips to the degeneration track, middle ones up to PBIAS
    degen = [left_strips[0], left_strips[2], right_strips[0], right_strips[2]]
    for strip_x in degen:
        strip(block, strip_x, 0.0, DEGEN_Y)
        block.via("Metal1", "Metal2", strip_x, DEGEN_Y, 1, 1)
    pbias_drops = [left_strips[1], right_strips[1]]
    for strip_x in pbias_drops:
        block.via("Metal1", "Metal2", strip_x, NMOS_HEIGHT - 0.4, 1, 2)

    # XMN1 source to VSS, drain to its own gate bar
    strip(block, unit_strips[0], 0.0, rail_y)
    strip(block, unit_strips[1], NMOS_HEIGHT, NBAR_Y)

    # ========================================================================
    # PMOS mirror, dummy XMP1 XMP2 dummy
    # ========================================================================
    # One two-finger PCell: left strip nbias (XMP1), middle VDD, right PBIAS (XMP2).
    pmos_width = 2 * 2.68 + 5.06 + 2 * DEVICE_GAP
    pmos_left = (array_right - pmos_width) / 2
    x = pmos_left
    dummy(block, "pmos", PMOS_UNIT, x, PMOS_Y, PMOS_HEIGHT, vdd_y)
    x += pitch_unit
    pair_strips, pair_gates = mos(block, "pmos", PMOS_PAIR, x, PMOS_Y)
    x += pitch_pair
    dummy(block, "pmos", PMOS_UNIT, x, PMOS_Y, PMOS_HEIGHT, vdd_y)
    pmos_right = x + 2.68
    gate_bar(block, pair_gates, PMOS_Y, PBAR_Y)

    strip(block, pair_strips[1], PMOS_Y + PMOS_HEIGHT, vdd_y)
    strip(block, pair_strips[2], PMOS_Y, PBAR_Y)
    nbias_drop = pair_strips[0]
    block.via("Metal1", "Metal2", nbias_drop, PMOS_Y + 0.4, 1, 2)
    block.rect("Metal2", nbias_drop - 0.1, NBAR_Y, nbias_drop + 0.1, PMOS_Y + 0.4)
    block.via("Metal1", "Metal2", nbias_drop, NBAR_Y, 1, 1)

    block.pcell("ntap1", pmos_left, NTAP_Y, w=f"{pmos_right - pmos_left:.2f}u", l="1u")
    block.rect("NWell", pmos_left - WELL_MARGIN, PBAR_Y - 0.65,
               pmos_right + WELL_MARGIN, NTAP_Y + NTAP_SIDE + WELL_MARGIN)

    # ========================================================================
    # Start-up, right of the matched devices
    # ========================================================================
    # XMSU1 holds startup low once nbias is up
    hold_strips, hold_gates = mos(block, "nmos", HOLD, HOLD_X, HOLD_Y)
    (left, right), = hold_gates
    block.rect("GatPoly", left, HOLD_Y + 4.0, right, NBAR_Y + 0.25)
    block.contact((left + right) / 2, NBAR_Y)
    strip(block, hold_strips[0], HOLD_Y, rail_y)
    strip(block, hold_strips[1], HOLD_Y, STARTUP_Y)

    # XMSU3 injects into nbias from PBIAS while startup is high
    inject_strips, inject_gates = mos(block, "nmos", INJECT, INJECT_X, INJECT_Y)
    (left, right), = inject_gates
    inject_pad = (left + right) / 2
    block.rect("GatPoly", left, INJECT_Y - 1.0, right, INJECT_Y)
    contact(block, inject_pad, INJECT_Y - 0.7)
    block.rect("Metal1", inject_pad - 0.15, STARTUP_Y - 0.15, inject_pad + 0.15, INJECT_Y - 0.7)
    strip(block, inject_strips[0], INJECT_Y + 1.0, NBAR_Y)
    pbias_drops.append(inject_strips[1])
    block.via("Metal1", "Metal2", inject_strips[1], INJECT_Y + 0.5, 1, 2)

    # XMSU2, weak pull-up: left end startup, right end VDD, gate VSS
    mos(block, "pmos", PULL_UP, PULL_UP_X, PULL_UP_Y)
    drain_x = PULL_UP_X + 0.15
    source_x = PULL_UP_X + 50.59
    strip(block, drain_x, PULL_UP_Y + 0.1, PULL_UP_Y - 0.8)
    block.via("Metal1", "Metal2", drain_x, PULL_UP_Y - 0.8, 1, 1)
    block.rect("Metal2", drain_x - 0.1, STARTUP_Y, drain_x + 0.1, PULL_UP_Y - 0.8)
    block.via("Metal1", "Metal2", drain_x, STARTUP_Y, 1, 1)
    strip(block, source_x, PULL_UP_Y + 0.2, vdd_y)
    tab_x = PULL_UP_X + PULL_UP_TAB
    block.rect("GatPoly", tab_x - 0.3, PULL_UP_Y - 0.9, tab_x + 0.3, PULL_UP_Y)
    contact(block, tab_x, PULL_UP_Y - 0.65)
    block.rect("Metal1", tab_x - 0.15, rail_y, tab_x + 0.15, PULL_UP_Y - 0.65)

    pull_up_right = PULL_UP_X + 50.74
    block.pcell("ntap1", PULL_UP_X, NTAP_Y, w=f"{pull_up_right - PULL_UP_X:.2f}u", l="1u")
    block.rect("NWell", PULL_UP_X - WELL_MARGIN, PULL_UP_Y - 1.4,
               pull_up_right + WELL_MARGIN, NTAP_Y + NTAP_SIDE + WELL_MARGIN)

    # startup node
    block.rect("Metal1", hold_strips[1] - 0.08, STARTUP_Y - 0.15, inject_pad + 0.15, STARTUP_Y + 0.15)

    # ========================================================================
    # Gate bars and PBIAS drops
    # ========================================================================
    bar_left = left_gates[0][0]
    block.rect("Metal1", bar_left, NBAR_Y - 0.15, inject_strips[0] + 0.15, NBAR_Y + 0.15)
    block.rect("Metal1", pbias_drops[0] - 0.3, PBAR_Y - 0.15, pbias_drops[-1] + 0.3, PBAR_Y + 0.15)
    for drop_x in pbias_drops:
        bottom = INJECT_Y + 0.5 if drop_x == inject_strips[1] else NMOS_HEIGHT - 0.4
        block.rect("Metal2", drop_x - 0.1, bottom, drop_x + 0.1, PBAR_Y)
        block.via("Metal1", "Metal2", drop_x, PBAR_Y, 1, 1)

    # ========================================================================
    # Degeneration resistor, one straight bar below the ties
    # ========================================================================
    block.pcell("rppd", RES_X, RES_Y, rotation=270, **RESISTOR)
    head_y = RES_Y - 1.0
    block.rect("Metal1", RES_X - 1.0, RES_Y - 1.98, RES_X - 0.13, RES_Y - 0.02)
    block.via("Metal1", "Metal2", RES_X - 0.6, head_y, 1, 2)
    block.rect("Metal2", RES_X - 0.7, head_y, RES_X - 0.5, DEGEN_Y + 0.1)
    block.rect("Metal2", RES_X - 0.7, DEGEN_Y - 0.1, degen[-1] + 0.15, DEGEN_Y + 0.1)
    end_x = RES_X + RES_LENGTH + 0.28
    block.rect("Metal1", end_x - 0.15, RES_Y - 1.0, end_x + 0.15, rail_y)

    # ========================================================================
    # Substrate ties and supply rails
    # ========================================================================
    block.pcell("ptap1", LEFT_TIE_X, PTAP_Y, w=f"{RIGHT_EDGE - LEFT_TIE_X:.2f}u", l=f"{PTAP_SIDE}u")
    block.rect("Metal1", LEFT_TIE_X + 0.1, PTAP_Y + 0.09, RIGHT_EDGE - 0.1, PTAP_Y + 0.69)
    column_bottom = PTAP_Y + PTAP_SIDE + 0.4
    for column_x in (LEFT_TIE_X, array_right + 1.0):
        block.pcell("ptap1", column_x, column_bottom, w=f"{PTAP_SIDE}u", l=f"{TIE_TOP - column_bottom:.2f}u")
        block.rect("Metal1", column_x + 0.09, rail_y, column_x + 0.69, TIE_TOP - 0.1)
    block.rect("Metal1", pmos_left + 0.08, NTAP_Y + 0.08, pull_up_right - 0.08, NTAP_Y + 0.92)

    # ========================================================================
    # Labels
    # ========================================================================
    block.label("Metal1", "VDD", pmos_left + 1.0, vdd_y)
    block.label("Metal1", "VSS", LEFT_TIE_X + 1.0, rail_y)
    block.label("Metal1", "PBIAS", pbias_drops[-1], PBAR_Y)
    block.label("Metal1", "nbias", bar_left + 0.5, NBAR_Y)
    block.label("Metal2", "degeneration", RES_X, DEGEN_Y)
    block.label("Metal1", "startup", inject_pad, STARTUP_Y)

    return block.write(path)


if __name__ == "__main__":
    print(draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ls_reference.gds"))
