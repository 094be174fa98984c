# ----------------------------------------------------------------------------
# ls_gain.py    folded-cascode gain stage, matched rows
# ----------------------------------------------------------------------------
import sys

import kit

# ============================================================================
# Geometry
# ============================================================================
FINGER       = 10.0    # every finger is 10 um wide
UNIT_GAP     = 0.8     # active to active between units
NTAP_GAP     = 1.2     # ntap active to the end unit
WELL_EDGE    = 0.6     # n-well beyond actives and ntaps
GROUP_GAP    = 4.0     # between wells of different nets in one row
BAR          = 0.36    # gate poly bar beyond the finger ends
LANE_FIRST   = 1.0
LANE_PITCH   = 1.3
GATE_LANE    = {("below", 0): -0.36, ("below", 1): -1.26,
                ("above", 0): FINGER + 0.36, ("above", 1): FINGER + 1.26}
ROW_GAP      = 0.8
TAP_GAP      = 1.2
WELL_GAP     = 4.0
COLUMN_GAP   = 2.0
COLUMN_PITCH = 1.0
WIRE         = 0.3

# output-stage nets last, so they run along the right edge
COLUMNS = ["VSS", "VDD", "VN1", "VN2", "VNF", "VPF", "VP1", "VP2", "INP", "INN",
           "tail", "tailmid", "foldl", "nl", "srcl", "mirror", "GP", "GN", "CP", "CN"]
EDGE_NETS = ["GP", "GN", "CP", "CN"]
PORTS = ["VDD", "VSS", "INP", "INN", "VP1", "VP2", "VN2", "VN1", "VPF", "VNF",
         "GP", "GN", "CP", "CN"]
INNER = ["tail", "tailmid", "foldl", "nl", "srcl", "mirror"]


# ============================================================================
# Units
# ============================================================================
def unit(device, w, l, ng, source, drain, gate, side="below", level=0):
    return {"device": device, "params": {"w": w, "l": l, "ng": ng},
            "source": source, "drain": drain, "gate": gate,
            "side": side, "level": level, "dummy": False}


def dummy(device, w, l, ng, supply):
    cell = unit(device, w, l, ng, supply, supply, supply)
    cell["dummy"] = True
    return cell


def pattern(text, cells, device, w, l, ng, supply):
    """Units in the order of text, "." a dummy, one dummy at each end."""
    inner = [dummy(device, w, l, ng, supply) if key == "." else dict(cells[key]) for key in text]
    return [dummy(device, w, l, ng, supply)] + inner + [dummy(device, w, l, ng, supply)]


PAIR = {"A": unit("pmos", "20u", "0.5u", 2, "tail", "foldl", "INN", "below"),
        "B": unit("pmos", "20u", "0.5u", 2, "tail", "CN", "INP", "above")}
SINK = {"A": unit("nmos", "20u", "2u", 2, "VSS", "foldl", "VN1"),
        "B": unit("nmos", "20u", "2u", 2, "VSS", "CN", "VN1")}
PSRC = {"A": unit("pmos", "10u", "2u", 1, "VDD", "srcl", "mirror"),
        "B": unit("pmos", "10u", "2u", 1, "VDD", "CP", "mirror")}
PCAS = {"A": unit("pmos", "20u", "0.5u", 2, "srcl", "mirror", "VP2"),
        "B": unit("pmos", "20u", "0.5u", 2, "CP", "GP", "VP2")}

ROWS = [
    ("tap",),
    ("row", "sinks", [(None, pattern("ABBA", SINK, "nmos", "20u", "2u", 2, "VSS"))]),
    ("tap",),
    ("row", "cascodes", [
        (None, [dummy("nmos", "20u", "0.5u", 2, "VSS"),
                unit("nmos", "20u", "0.5u", 2, "foldl", "nl", "VN2"),
                unit("nmos", "20u", "0.5u", 2, "CN", "GN", "VN2"),
                unit("nmos", "10u", "0.5u", 1, "nl", "mirror", "VNF", "above"),
                dummy("nmos", "10u", "0.5u", 1, "VSS")]),
        # VPF takes the far lane, since VN2 runs on the near one past the island
        ("mirror", [unit("pmos", "10u", "0.5u", 1, "mirror", "nl", "VPF", "below", 1)]),
    ]),
    ("tap",),
    ("well",),
    ("row", "loads", [("VDD", pattern("ABBA", PCAS, "pmos", "20u", "0.5u", 2, "VDD"))]),
    # The middle slot is a dummy, because three units of each device share no
    # centroid in one row otherwise.
    ("row", "sources", [("VDD", pattern("ABB.AAB", PSRC, "pmos", "10u", "2u", 1, "VDD"))]),
    ("row", "tail", [("VDD", [dummy("pmos", "20u", "1u", 2, "VDD")]
                      + [unit("pmos", "20u", "1u", 2, "VDD", "tailmid", "VP1")] * 6
                      + [unit("pmos", "20u", "0.5u", 2, "tailmid", "tail", "VP2", "above")] * 2
                      + [dummy("pmos", "20u", "0.5u", 2, "VDD")])]),
    ("well",),
    ("row", "pair_1", [("tail", pattern("ABBAABBA", PAIR, "pmos", "20u", "0.5u", 2, "tail"))]),
    ("row", "pair_2", [("tail", pattern("BAABBAAB", PAIR, "pmos", "20u", "0.5u", 2, "tail"))]),
]


# ============================================================================
# Drawing
# ============================================================================
def unique(boxes):
    seen = {}
    for box in boxes:
        seen[(round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))] = box
    return [seen[key] for key in sorted(seen)]


class Gain:

    def __init__(self):
        self.block = kit.Block("ls_gain")
        self.lanes = []        # (net, y, x_left)
        self.wells = {}        # net: [x1, y1, x2, y2]
        self.right = 0.0

    # one unit with its gate bar and its strip vias
    def place(self, cell, x, y, lanes, reach):
        block = self.block
        params = cell["params"]
        block.pcell(cell["device"], x, y, **params)
        shapes = block.shapes(cell["device"], **params)
        gates = [g for g in unique(shapes["GatPoly"]) if g.height() > FINGER]
        strips = [s for s in unique(shapes["Metal1"]) if s.height() >= FINGER - 0.01]
        width = max(a.right for a in shapes["Activ"])

        below = cell["side"] == "below"
        bar_y1, bar_y2 = (-0.18 - BAR, -0.18) if below else (FINGER + 0.18, FINGER + 0.18 + BAR)
        bar_c = y + (bar_y1 + bar_y2) / 2
        left, right = x + gates[0].left, x + gates[-1].right
        block.rect("GatPoly", left, y + bar_y1, right, y + bar_y2)
        centres = [x + (g.left + g.right) / 2 for g in gates]
        for centre in centres:
            block.contact(centre, bar_c)
        m1_left, m1_right = centres[0] - 0.3, centres[-1] + 0.3
        # dummy gate, source and drain all on the supply, so LVS drops it
        if cell["dummy"]:
            m1_left, m1_right = x + strips[0].left, x + strips[-1].right
            for strip in strips:
                end = bar_c - 0.1 if below else bar_c + 0.1
                block.rect("Metal1", x + strip.left, y + (0.0 if below else FINGER), x + strip.right, end)
        block.rect("Metal1", m1_left, bar_c - 0.1, m1_right, bar_c + 0.1)

        if not cell["dummy"]:
            lane = y + GATE_LANE[(cell["side"], cell["level"])]
            middle = (centres[0] + centres[-1]) / 2
            if cell["level"]:
                block.rect("Metal1", middle - 0.1, min(bar_c, lane) - 0.1, middle + 0.1, max(bar_c, lane) + 0.1)
            block.via("Metal1", "Metal2", middle, lane, columns=1, rows=1)
            reach[(cell["gate"], lane)] = min(reach.get((cell["gate"], lane), middle), middle)

        for index, strip in enumerate(strips):
            net = cell["source"] if index % 2 == 0 else cell["drain"]
            centre = x + (strip.left + strip.right) / 2
            lane = y + lanes[net]
            block.via("Metal1", "Metal2", centre, lane, columns=1, rows=2)
            reach[(net, lane)] = min(reach.get((net, lane), centre), centre)
        return width

    def ntap(self, x, y, net, lanes, reach):
        self.block.pcell("ntap1", x, y + 0.5, w="1u", l=f"{FINGER - 1.0:g}u")
        lane = y + lanes[net]
        self.block.via("Metal1", "Metal2", x + 0.5, lane, columns=1, rows=2)
        reach[(net, lane)] = min(reach.get((net, lane), x + 0.5), x + 0.5)

    # one row of groups, each group in its own well or on the substrate
    def row(self, groups, y):
        nets = []
        for _, cells in groups:
            for cell in cells:
                for net in (cell["source"], cell["drain"]):
                    if net not in nets:
                        nets.append(net)
        for well, _ in groups:
            if well and well not in nets:
                nets.append(well)
        lanes = {net: LANE_FIRST + index * LANE_PITCH for index, net in enumerate(nets)}
        if LANE_FIRST + (len(nets) - 1) * LANE_PITCH > FINGER - 1.0:
            raise ValueError("too many lanes in one row")

        reach = {}
        x = 0.0
        substrate = None
        for index, (well, cells) in enumerate(groups):
            if index:
                x += GROUP_GAP
            start = x
            if well:
                self.ntap(x, y, well, lanes, reach)
                x += 1.0 + NTAP_GAP
            first = x
            for position, cell in enumerate(cells):
                if position:
                    x += UNIT_GAP
                x += self.place(cell, x, y, lanes, reach)
            last = x
            if well:
                x += NTAP_GAP
                self.ntap(x, y, well, lanes, reach)
                x += 1.0
                box = [start - WELL_EDGE, y - WELL_EDGE, x + WELL_EDGE, y + FINGER + WELL_EDGE]
                old = self.wells.get(well)
                if old:
                    box = [min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3])]
                self.wells[well] = box
            else:
                substrate = (first, last)
        self.right = max(self.right, x)
        for (net, lane), left in reach.items():
            self.lanes.append((net, lane, left))
        return substrate

    def extent(self, groups):
        sides = {cell["side"] for _, cells in groups for cell in cells if not cell["dummy"]}
        levels = {(cell["side"], cell["level"]) for _, cells in groups for cell in cells if not cell["dummy"]}
        below = 0.3 + (1.3 if ("below", 1) in levels else 0.4 if "below" in sides else 0.3)
        above = 0.3 + (1.3 if ("above", 1) in levels else 0.4 if "above" in sides else 0.3)
        return below, above

    def draw(self, path):
        block = self.block

        # rows from the bottom up
        y = 0.0
        previous = None
        spans = []
        taps = []
        for item in ROWS:
            if item[0] == "tap":
                if previous is not None:
                    y += TAP_GAP
                taps.append(y)
                y += 0.78
                previous = "tap"
            elif item[0] == "well":
                y += WELL_GAP
                previous = "well"
            else:
                _, _, groups = item
                below, above = self.extent(groups)
                if previous == "tap":
                    y += TAP_GAP
                elif previous == "row":
                    y += ROW_GAP
                y += below
                span = self.row(groups, y)
                if span:
                    spans.append(span)
                y += FINGER + above
                previous = "row"
        top = y

        # substrate ties across the NMOS rows
        tap_left = min(s[0] for s in spans)
        tap_right = max(s[1] for s in spans)
        for tap_y in taps:
            block.pcell("ptap1", tap_left, tap_y, w=f"{tap_right - tap_left:.2f}u", l="0.78u")

        # n-wells
        for box in self.wells.values():
            block.rect("NWell", *box)

        # channel of Metal3 columns on the right
        x0 = max(self.right, max(box[2] for box in self.wells.values())) + COLUMN_GAP
        column = {net: x0 + index * COLUMN_PITCH for index, net in enumerate(COLUMNS)}
        ends = {}
        for net, lane, left in self.lanes:
            cx = column[net]
            block.rect("Metal2", left - 0.15, lane - WIRE / 2, cx + 0.15, lane + WIRE / 2)
            block.via("Metal2", "Metal3", cx, lane, columns=1, rows=1)
            low, high = ends.get(net, (lane, lane))
            ends[net] = (min(low, lane), max(high, lane))
        vss = column["VSS"]
        for tap_y in taps:
            centre = tap_y + 0.39
            block.rect("Metal1", tap_right - 0.3, centre - 0.3, vss + 0.2, centre + 0.3)
            block.via("Metal1", "Metal3", vss, centre, columns=1, rows=2)
            block.rect("Metal2", vss - 0.15, centre - 0.35, vss + 0.15, centre + 0.35)
            low, high = ends.get("VSS", (centre, centre))
            ends["VSS"] = (min(low, centre), max(high, centre))
        for net in EDGE_NETS:
            ends[net] = (0.0, top)
        for net, (low, high) in ends.items():
            cx = column[net]
            block.rect("Metal3", cx - WIRE / 2, low - 0.5, cx + WIRE / 2, high + 0.5)
            if net in PORTS or net in INNER:
                block.label("Metal3", net, cx, high + 0.3)

        return block.write(path)


def draw(path):
    return Gain().draw(path)


if __name__ == "__main__":
    print(draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ls_gain.gds"))
