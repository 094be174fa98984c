# ----------------------------------------------------------------------------
# ls_reference.py    beta-multiplier reference, start-up and EN buffer
# ----------------------------------------------------------------------------
import sys

import kit

# ============================================================================
# Devices
# ============================================================================
NMOS_UNIT     = {"w": "4u",    "l": "2u",   "ng": 1}
NMOS_PAIR     = {"w": "8u",    "l": "2u",   "ng": 2}
PMOS_UNIT     = {"w": "4u",    "l": "2u",   "ng": 1}
PMOS_PAIR     = {"w": "8u",    "l": "2u",   "ng": 2}
PULL_UP       = {"w": "0.15u", "l": "50u",  "ng": 1}
HOLD          = {"w": "4u",    "l": "2u",   "ng": 1}
INJECT        = {"w": "1u",    "l": "1u",   "ng": 1}
RESISTOR      = {"w": "2u",    "l": "128u", "b": 0}
SWITCH        = {"w": "0.5u",  "l": "0.5u", "ng": 1}
STARTUP_CLAMP = {"w": "0.15u", "l": "0.5u", "ng": 1}
P_INPUT       = {"w": "0.15u", "l": "8u",   "ng": 1}
P_INNER       = {"w": "0.15u", "l": "1u",   "ng": 1}
P_FEEDBACK    = {"w": "0.15u", "l": "16u",  "ng": 1}
N_INPUT       = {"w": "0.15u", "l": "30u",  "ng": 1}
N_INNER       = {"w": "0.15u", "l": "1u",   "ng": 1}
N_FEEDBACK    = {"w": "0.15u", "l": "24u",  "ng": 1}
INVERTER_P    = {"w": "1u",    "l": "0.5u", "ng": 1}
INVERTER_N    = {"w": "0.5u",  "l": "0.5u", "ng": 1}

PTAP_SIDE  = 0.78
NTAP_SIDE  = 1.0

# ============================================================================
# Geometry, um
# ============================================================================
DEVICE_GAP   = 1.0      # active to active between PCells
NMOS_HEIGHT  = 4.0
PMOS_Y       = 7.0      # PMOS active bottom
PMOS_HEIGHT  = 4.0
NTAP_Y       = 12.2
NBAR_Y       = 4.65     # nbias gate bar centre
PBAR_Y       = 6.35     # PBIAS gate bar centre
DEGEN_Y      = -1.2     # degeneration Metal2 track
PTAP_Y       = -2.8     # substrate tie row bottom
RES_X        = 0.0
RES_Y        = -4.0     # resistor top edge
RES_LENGTH   = 128.0
LEFT_TIE_X   = -2.0
HOLD_X       = 26.0     # XMSU1
HOLD_Y       = 0.0
INJECT_X     = 30.0     # XMSU3
INJECT_Y     = 3.0
STARTUP_Y    = -0.8
WELL_MARGIN  = 0.9
RIGHT_EDGE   = 129.2

# strip rows right of the start-up, PMOS in one well above the NMOS
NROW_Y       = 0.0
PROW_Y       = 8.7
PULL_UP_X    = 29.0     # XMSU2
WELL_LEFT    = 25.0
CLAMP_X      = 32.3     # XSWSU
SWITCH_N_X   = 34.5     # XSWN
SWITCH_N_Y   = 3.0
SWITCH_P_Y   = 8.5      # XSWP and XINP active bottom
N_FEEDBACK_X = 37.0     # XSN3, then XSN2 and XSN1
P_INPUT_X    = 81.0     # XSP1, then XSP2 and XSP3
INVERTER_X   = 111.5

# Metal2 tracks and Metal1 lines of the EN buffer
TRACKS       = {"DISABLE": 2.3, "EN": 3.3, "ENABLE": 10.0}
DISABLE_Y    = TRACKS["DISABLE"]
ENABLE_Y     = TRACKS["ENABLE"]
SCHP_Y       = 9.6
SCHN_Y       = -0.8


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


def tap(block, taps, net, x, y1):
    """Metal1 strip from y1 to the Metal2 track of net, with its via."""
    strip(block, x, y1, TRACKS[net])
    block.via("Metal1", "Metal2", x, TRACKS[net], 1, 1)
    taps[net].append(x)


def gate_tab(block, x, y, below):
    """Poly tab and contact on the gate of a 0.15 um strip device at y; return the contact y."""
    if below:
        block.rect("GatPoly", x - 0.25, y - 0.9, x + 0.25, y)
        pad_y = y - 0.65
    else:
        block.rect("GatPoly", x - 0.25, y + 0.3, x + 0.25, y + 1.2)
        pad_y = y + 0.95
    contact(block, x, pad_y)
    return pad_y


def strip_mos(block, taps, kind, size, x, y, gate):
    """0.15 um wide MOS along x, gate tapped at its middle; return its end pads and the next free x."""
    (left_end, right_end), ((left, right),) = mos(block, kind, size, x, y)
    centre = (left + right) / 2
    tap(block, taps, gate, centre, gate_tab(block, centre, y, below=TRACKS[gate] < y))
    return left_end, right_end, right + 0.37 + DEVICE_GAP


def schmitt_half(block, taps, kind, first, middle, last, x, y, pad_y, node_y, rails):
    """Three strip devices in series from the first rail to the second; the
    middle one drains to DISABLE and the inner ends join on node_y."""
    (first_size, first_gate), (middle_size, middle_gate), (last_size, last_gate) = first, middle, last
    first_rail, last_rail = rails
    outer_first, inner_first, x = strip_mos(block, taps, kind, first_size, x, y, first_gate)
    strip(block, outer_first, pad_y, first_rail)
    inner_middle, disable, x = strip_mos(block, taps, kind, middle_size, x, y, middle_gate)
    tap(block, taps, "DISABLE", disable, pad_y)
    inner_last, outer_last, _ = strip_mos(block, taps, kind, last_size, x, y, last_gate)
    strip(block, outer_last, pad_y, last_rail)

    for strip_x in (inner_first, inner_middle, inner_last):
        strip(block, strip_x, pad_y, node_y)
    block.rect("Metal1", inner_first - 0.08, node_y - 0.15, inner_last + 0.08, node_y + 0.15)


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
    npad_y = NROW_Y + 0.15
    ppad_y = PROW_Y + 0.15
    taps = {net: [] for net in TRACKS}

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

    # XMSU2, weak pull-up: left end startup, right end VDD, gate DISABLE
    drain_x, source_x, _ = strip_mos(block, taps, "pmos", PULL_UP, PULL_UP_X, PROW_Y, "DISABLE")
    strip(block, drain_x, PROW_Y + 0.1, PROW_Y - 0.8)
    block.via("Metal1", "Metal2", drain_x, PROW_Y - 0.8, 1, 1)
    block.rect("Metal2", drain_x - 0.1, STARTUP_Y, drain_x + 0.1, PROW_Y - 0.8)
    block.via("Metal1", "Metal2", drain_x, STARTUP_Y, 1, 1)
    strip(block, source_x, PROW_Y + 0.2, vdd_y)

    # ========================================================================
    # Power-down switches
    # ========================================================================
    # XSWSU clamps startup, XSWN clamps nbias, XSWP pulls PBIAS up
    clamp_drain, clamp_source, _ = strip_mos(block, taps, "nmos", STARTUP_CLAMP, CLAMP_X, NROW_Y, "DISABLE")
    strip(block, clamp_drain, npad_y, STARTUP_Y)
    strip(block, clamp_source, npad_y, rail_y)

    # startup node
    block.rect("Metal1", hold_strips[1] - 0.08, STARTUP_Y - 0.15, clamp_drain + 0.08, STARTUP_Y + 0.15)

    (switch_drain, switch_source), switch_gates = mos(block, "nmos", SWITCH, SWITCH_N_X, SWITCH_N_Y)
    (left, right), = switch_gates
    switch_pad = (left + right) / 2
    block.rect("GatPoly", left, DISABLE_Y - 0.15, right, SWITCH_N_Y)
    contact(block, switch_pad, DISABLE_Y)
    block.via("Metal1", "Metal2", switch_pad, DISABLE_Y, 1, 1)
    taps["DISABLE"].append(switch_pad)
    strip(block, switch_drain, SWITCH_N_Y, NBAR_Y)
    strip(block, switch_source, SWITCH_N_Y + 0.5, rail_y)

    (supply_drain, supply_source), supply_gates = mos(block, "pmos", SWITCH, WELL_LEFT, SWITCH_P_Y)
    (left, right), = supply_gates
    supply_pad = (left + right) / 2
    block.rect("GatPoly", left, SWITCH_P_Y + 0.5, right, ENABLE_Y + 0.15)
    contact(block, supply_pad, ENABLE_Y)
    block.via("Metal1", "Metal2", supply_pad, ENABLE_Y, 1, 1)
    taps["ENABLE"].append(supply_pad)
    strip(block, supply_drain, SWITCH_P_Y + 0.5, PBAR_Y)
    strip(block, supply_source, SWITCH_P_Y, vdd_y)

    # ========================================================================
    # Schmitt trigger, NMOS half: XSN3 XSN2 XSN1
    # ========================================================================
    schmitt_half(block, taps, "nmos", (N_FEEDBACK, "DISABLE"), (N_INNER, "EN"), (N_INPUT, "EN"),
                 N_FEEDBACK_X, NROW_Y, npad_y, SCHN_Y, (vdd_y, rail_y))

    # ========================================================================
    # Schmitt trigger, PMOS half: XSP1 XSP2 XSP3
    # ========================================================================
    schmitt_half(block, taps, "pmos", (P_INPUT, "EN"), (P_INNER, "EN"), (P_FEEDBACK, "DISABLE"),
                 P_INPUT_X, PROW_Y, ppad_y, SCHP_Y, (vdd_y, rail_y))

    # ========================================================================
    # Inverter, DISABLE to ENABLE
    # ========================================================================
    # One poly column carries DISABLE from the NMOS gate up to the PMOS gate.
    (vss_inverter, drain_n), gates = mos(block, "nmos", INVERTER_N, INVERTER_X, NROW_Y)
    (left, right), = gates
    (vdd_inverter, drain_p), _ = mos(block, "pmos", INVERTER_P, INVERTER_X, SWITCH_P_Y)
    block.rect("GatPoly", left, NROW_Y + 0.5, right, SWITCH_P_Y)
    inverter_pad = (left + right) / 2
    contact(block, inverter_pad, DISABLE_Y)
    block.via("Metal1", "Metal2", inverter_pad, DISABLE_Y, 1, 1)
    taps["DISABLE"].append(inverter_pad)
    strip(block, vss_inverter, NROW_Y, rail_y)
    strip(block, vdd_inverter, SWITCH_P_Y + 1.0, vdd_y)
    tap(block, taps, "ENABLE", drain_n, NROW_Y)
    inverter_right = INVERTER_X + 1.18

    # ========================================================================
    # Tracks, PMOS well and its tap
    # ========================================================================
    for net, track_y in TRACKS.items():
        block.rect("Metal2", min(taps[net]), track_y - 0.1, max(taps[net]), track_y + 0.1)
        block.label("Metal2", net, min(taps[net]) + 1.0, track_y)

    block.pcell("ntap1", WELL_LEFT, NTAP_Y, w=f"{inverter_right - WELL_LEFT:.2f}u", l="1u")
    block.rect("NWell", WELL_LEFT - WELL_MARGIN, PROW_Y - 1.4,
               inverter_right + WELL_MARGIN, NTAP_Y + NTAP_SIDE + WELL_MARGIN)

    # ========================================================================
    # Gate bars and PBIAS drops
    # ========================================================================
    bar_left = left_gates[0][0]
    block.rect("Metal1", bar_left, NBAR_Y - 0.15, switch_drain + 0.08, NBAR_Y + 0.15)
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
        block.pcell("ptap1", column_x, column_bottom, w=f"{PTAP_SIDE}u", l=f"{NMOS_HEIGHT - column_bottom:.2f}u")
        block.rect("Metal1", column_x + 0.09, rail_y, column_x + 0.69, NMOS_HEIGHT - 0.1)
    block.rect("Metal1", pmos_left + 0.08, NTAP_Y + 0.08, inverter_right - 0.08, NTAP_Y + 0.92)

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
