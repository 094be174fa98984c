# ----------------------------------------------------------------------------
# ls_bias.py    wide-swing cascode bias and floating-source stacks
# ----------------------------------------------------------------------------
import sys

import kit

# ============================================================================
# Devices and rows
# ============================================================================
MIRROR   = {"w": "4u",   "l": "2u"}
SINK     = {"w": "10u",  "l": "2u"}
CASCODE  = {"w": "10u",  "l": "0.5u"}
SWITCH   = {"w": "0.5u", "l": "0.5u"}

# Rows run from the top down. Each group of a row shares one tap rail, whose
# net is the group's first item, and each device is (name, kind, size, drain,
# gate, source). A VSS group must come first in its row and a VDD group last,
# because their rails run straight out to the supply spines at either side.
ROWS = [
    ("mirror", [
        ("VDD", [
            ("DUML",  "pmos", MIRROR,                                     "VDD",  "VDD",     "VDD"),
            ("XMU3",  "pmos", MIRROR,                                     "VNF",  "PBIAS",   "VDD"),
            ("XMU1",  "pmos", MIRROR,                                     "VN1",  "PBIAS",   "VDD"),
            ("XMU2",  "pmos", MIRROR,                                     "VN2",  "PBIAS",   "VDD"),
            ("XMU4",  "pmos", MIRROR,                                     "VNF",  "PBIAS",   "VDD"),
            ("DUMR",  "pmos", MIRROR,                                     "VDD",  "VDD",     "VDD"),
        ]),
    ]),
    ("sink", [
        ("VSS", [
            ("XN1C",  "nmos", CASCODE,                                    "VN1",  "VN2",     "n1"),
            ("XN1",   "nmos", SINK,                                       "n1",   "VN1",     "VSS"),
            ("XN2",   "nmos", {"w": "0.6u", "l": "0.5u"},                 "VN2",  "VN2",     "VSS"),
            ("XSWN1", "nmos", SWITCH,                                     "VN1",  "DISABLE", "VSS"),
            ("XSWN2", "nmos", SWITCH,                                     "VN2",  "DISABLE", "VSS"),
            ("XSWNF", "nmos", SWITCH,                                     "VNF",  "DISABLE", "VSS"),
        ]),
    ]),
    ("source", [
        ("VSS", [
            ("XN3C",  "nmos", CASCODE,                                    "VP1",  "VN2",     "n3"),
            ("XN3",   "nmos", SINK,                                       "n3",   "VN1",     "VSS"),
            ("XN4",   "nmos", SINK,                                       "n4",   "VN1",     "VSS"),
            ("XN4C",  "nmos", CASCODE,                                    "VP2",  "VN2",     "n4"),
        ]),
        ("VDD", [
            ("XP1",   "pmos", {"w": "30u", "l": "1u", "ng": 3},           "p1",   "VP1",     "VDD"),
            ("XP1C",  "pmos", CASCODE,                                    "VP1",  "VP2",     "p1"),
            ("XP2",   "pmos", {"w": "1u", "l": "0.5u"},                   "VP2",  "VP2",     "VDD"),
        ]),
    ]),
    ("vpf", [
        ("VSS", [
            ("XN5",   "nmos", SINK,                                       "VPF",  "VN1",     "VSS"),
        ]),
        ("pf1", [
            ("XPF2",  "pmos", CASCODE,                                    "VPF",  "VPF",     "pf1"),
        ]),
        ("VDD", [
            ("XPF1",  "pmos", {"w": "6.5u", "l": "0.5u"},                 "pf1",  "pf1",     "VDD"),
            ("XSWP1", "pmos", SWITCH,                                     "VP1",  "ENABLE",  "VDD"),
            ("XSWP2", "pmos", SWITCH,                                     "VP2",  "ENABLE",  "VDD"),
            ("XSWPF", "pmos", SWITCH,                                     "VPF",  "ENABLE",  "VDD"),
        ]),
    ]),
    ("vnf", [
        ("VSS", [
            ("XNF2",  "nmos", {"w": "20u", "l": "0.5u", "ng": 2},         "VNF",  "VNF",     "nf1"),
            ("XNF1",  "nmos", {"w": "1.3u", "l": "0.5u"},                 "nf1",  "nf1",     "VSS"),
        ]),
    ]),
]

PORTS = ["VDD", "VSS", "PBIAS", "ENABLE", "DISABLE", "VP1", "VP2", "VN2", "VN1", "VPF", "VNF"]
INNER = ["n1", "n3", "n4", "p1", "pf1", "nf1"]

# ============================================================================
# Geometry, um
# ============================================================================
DEVICE_GAP   = 1.3      # active to active inside a group
GROUP_GAP    = 5.0      # gate pad to next active, clears NBL.c between wells
BAR_LOW      = 0.25     # poly bar above the active top
BAR_HIGH     = 0.65
PAD_OFFSET   = 0.5      # gate contact centre right of the active
TAP_GAP      = 1.2      # active top to tap bottom
TRACK_PITCH  = 0.8
TRACK_WIDTH  = 0.3
CHANNEL_GAP  = 1.0      # lowest active to first track
ROW_GAP      = 1.4      # last track to next tap
WELL_MARGIN  = 0.9
RAIL_WIDTH   = 1.0
# VN1, VN2 and VNF run down the left edge in Metal3, while VP1 and VP2 drop
# straight from the source row to their switches in the vpf row.
BUS_X        = {"VN1": -3.0, "VN2": -2.2, "VNF": -1.4, "VP1": 18.0, "VP2": 20.4}
VSS_SPINE_X  = -5.0


def params(size):
    return {"w": size["w"], "l": size["l"], "ng": size.get("ng", 1)}


def finger_height(size):
    return float(size["w"].rstrip("u")) / size.get("ng", 1)


# ============================================================================
# One MOS with its poly bar and gate contact
# ============================================================================
def place_mos(block, kind, size, x, top):
    """Place a MOS below top and return its strips, gate pad, right edge and bottom."""
    shapes = block.shapes(kind, **params(size))
    height = finger_height(size)
    block.pcell(kind, x, top - height, **params(size))

    active = max(shapes["Activ"], key=lambda box: box.width() * box.height())
    right = x + active.right
    strips, polys = block.terminals(kind, x, **params(size))

    # gate extensions, bar and side contact
    for left, poly_right in polys:
        block.rect("GatPoly", left, top, poly_right, top + BAR_HIGH)
    pad_x = right + PAD_OFFSET
    pad_y = top + (BAR_LOW + BAR_HIGH) / 2
    block.rect("GatPoly", polys[0][0], top + BAR_LOW, pad_x + 0.2, top + BAR_HIGH)
    block.contact(pad_x, pad_y)
    block.rect("Metal1", pad_x - 0.15, pad_y - 0.15, pad_x + 0.15, pad_y + 0.15)
    return strips, (pad_x, pad_y), right, top - height


def draw(path):
    block = kit.Block("ls_bias")
    cursor = 0.0
    rails = {"VDD": [], "VSS": []}
    widest = 0.0
    bus_tracks = {}

    for _, groups in ROWS:
        # tap rail and active top of this row
        has_well = any(net != "VSS" for net, _ in groups)
        tap_height = 1.0 if has_well else 0.78
        tap_bottom = cursor - tap_height
        top = tap_bottom - TAP_GAP
        lowest = min(top - finger_height(size) for _, devices in groups for _, _, size, *_ in devices)

        # channel tracks, one per net that leaves the rail
        channel_nets = []
        for rail_net, devices in groups:
            for _, _, _, drain, gate, source in devices:
                for net in (drain, gate, source):
                    if net not in ("VDD", "VSS") and net not in channel_nets:
                        channel_nets.append(net)
        track_y = {net: lowest - CHANNEL_GAP - index * TRACK_PITCH for index, net in enumerate(channel_nets)}
        spans = {net: [] for net in channel_nets}

        rail_mid = tap_bottom + tap_height / 2

        def strap(net, rail_net, x, reach, half):
            """Metal1 from a terminal at height reach to its rail or to its channel track."""
            if net == rail_net:
                block.rect("Metal1", x - half, reach, x + half, rail_mid)
            if net in track_y:
                y = track_y[net]
                block.rect("Metal1", x - half, y, x + half, reach)
                block.via("Metal1", "Metal2", x, y, 1, 1)
                spans[net].append(x)

        x = 0.0
        for rail_net, devices in groups:
            group_left = x
            bottoms = []
            for _, kind, size, drain, gate, source in devices:
                strips, (pad_x, pad_y), right, bottom = place_mos(block, kind, size, x, top)
                bottoms.append(bottom)
                # strips alternate source and drain, from the left
                nets = [source if index % 2 == 0 else drain for index in range(len(strips))]
                for strip_x, net in zip(strips, nets):
                    strap(net, rail_net, strip_x, top, 0.08)

                # gate line from the side contact
                strap(gate, rail_net, pad_x, pad_y, 0.1)
                group_right = pad_x + 0.2
                x = right + DEVICE_GAP
            x = group_right + GROUP_GAP

            # tap along the group, n-well around a PMOS group
            tap_left, tap_right = group_left - 0.3, group_right + 0.3
            tap_length = f"{tap_right - tap_left:.2f}u"
            if rail_net == "VSS":
                block.pcell("ptap1", tap_left, tap_bottom, w=tap_length, l="0.78u")
                rail = (tap_bottom + 0.09, tap_bottom + 0.69)
            else:
                block.pcell("ntap1", tap_left, tap_bottom, w=tap_length, l="1u")
                rail = (tap_bottom + 0.08, tap_bottom + 0.92)
                block.rect("NWell", group_left - WELL_MARGIN, min(bottoms) - WELL_MARGIN,
                           group_right + WELL_MARGIN, cursor + WELL_MARGIN)
            block.rect("Metal1", tap_left + 0.1, rail[0], tap_right - 0.1, rail[1])
            if rail_net in rails:
                rails[rail_net].append((tap_left + 0.1, tap_right - 0.1, rail))
            widest = max(widest, tap_right)

        # channel, bus nets run on to their Metal3 line
        for net, xs in spans.items():
            y = track_y[net]
            if net in BUS_X:
                xs = xs + [BUS_X[net]]
                block.via("Metal2", "Metal3", BUS_X[net], y, 1, 1)
                bus_tracks.setdefault(net, []).append(y)
            block.rect("Metal2", min(xs) - 0.15, y - TRACK_WIDTH / 2, max(xs) + 0.15, y + TRACK_WIDTH / 2)
            if (net in PORTS and net not in BUS_X) or net in INNER:
                block.label("Metal2", net, min(xs), y)
        cursor = min(track_y.values()) - ROW_GAP

    # Metal3 bus, labelled on its topmost track
    for net, ys in bus_tracks.items():
        block.rect("Metal3", BUS_X[net] - 0.15, min(ys) - 0.15, BUS_X[net] + 0.15, max(ys) + 0.15)
        block.label("Metal2", net, BUS_X[net], max(ys))

    # supply spines, VSS on the left and VDD on the right
    spine_x = {"VSS": VSS_SPINE_X, "VDD": widest + 1.0}
    for net, segments in rails.items():
        spine = spine_x[net]
        for left, right, (low, high) in segments:
            if net == "VSS":
                block.rect("Metal1", spine, low, left + 0.5, high)
            else:
                block.rect("Metal1", right - 0.5, low, spine + RAIL_WIDTH, high)
        lows = [low for _, _, (low, _) in segments]
        highs = [high for _, _, (_, high) in segments]
        block.rect("Metal1", spine, min(lows), spine + RAIL_WIDTH, max(highs))
        block.label("Metal1", net, spine + RAIL_WIDTH / 2, max(highs) - 0.3)

    return block.write(path)


if __name__ == "__main__":
    print(draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ls_bias.gds"))
