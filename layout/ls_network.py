# ----------------------------------------------------------------------------
# ls_network.py    interdigitated rppd gain network
# ----------------------------------------------------------------------------
import sys

import kit

UNIT = {"w": "2u", "l": "192u", "b": 0}
PITCH = 3.5
LENGTH = 192.0
TRACK_PITCH = 1.2

# A = R1, B = R2, C = R3, D = R4; each half mirrors the other, so R1 and R3
# share one centroid and R2 and R4 another. Dummies sit at both ends.
PATTERN = "ACBDCAACDBCA"

# strings in series order, each unit spanning two consecutive nets
STRINGS = [
    ("A", "AAAABB", ["SENSE_P", "r1_1", "r1_2", "r1_3", "INP", "r2_1", "VREF"]),
    ("C", "CCCCDD", ["SENSE_N", "r3_1", "r3_2", "r3_3", "INN", "r4_1", "OUT"]),
]
# unit order within each arm, chosen so that joined heads sit close
ORDER = {"A": [1, 6, 7, 12], "B": [10, 3], "C": [2, 5, 8, 11], "D": [9, 4]}
PORTS = ["SENSE_P", "SENSE_N", "VREF", "OUT", "INP", "INN"]


def heads():
    """(top net, bottom net) for every slot of the pattern."""
    slots = {}
    for _, arms, nets in STRINGS:
        taken = {arm: iter(ORDER[arm]) for arm in set(arms)}
        for index, arm in enumerate(arms):
            slot = next(taken[arm])
            first, second = nets[index], nets[index + 1]
            slots[slot] = (first, second) if index % 2 == 0 else (second, first)
    return slots


def draw(path):
    block = kit.Block("ls_network")
    slots = heads()
    tap_x = -2.0
    width = (len(PATTERN) + 2) * PITCH

    # resistor bars, dummies in slots 0 and 13
    for slot in range(len(PATTERN) + 2):
        block.pcell("rppd", slot * PITCH, 0.0, **UNIT)

    # one Metal2 track per net on each side, ports run to the left edge; the
    # name breaks ties, so the order does not follow Python's string hashing
    top_nets = sorted({nets[0] for nets in slots.values()}, key=lambda net: (net in PORTS, net))
    bottom_nets = sorted({nets[1] for nets in slots.values()})
    tracks = {}
    for index, net in enumerate(top_nets):
        tracks[("top", net)] = LENGTH + 1.4 + index * TRACK_PITCH
    for index, net in enumerate(bottom_nets):
        tracks[("bottom", net)] = -1.4 - index * TRACK_PITCH

    spans = {}
    for slot, (top_net, bottom_net) in slots.items():
        centre = slot * PITCH + 1.0
        for side, net, head_y in (("top", top_net, LENGTH + 0.28), ("bottom", bottom_net, -0.28)):
            y = tracks[(side, net)]
            block.rect("Metal1", centre - 0.3, head_y, centre + 0.3, y + (0.35 if side == "top" else -0.35))
            block.via("Metal1", "Metal2", centre, y, columns=2, rows=1)
            left, right = spans.get((side, net), (centre, centre))
            spans[(side, net)] = (min(left, centre), max(right, centre))

    for (side, net), (left, right) in spans.items():
        y = tracks[(side, net)]
        if net in PORTS:
            left = tap_x
            block.label("Metal2", net, left + 0.3, y)
        block.rect("Metal2", left - 0.3, y - 0.3, right + 0.3, y + 0.3)

    # substrate ties above and below, dummies joined to them
    top_tie = max(tracks.values()) + 1.5
    bottom_tie = min(tracks.values()) - 1.5 - 0.78
    x = tap_x
    while x + 0.78 <= width:
        block.pcell("ptap1", x, top_tie, w="0.78u", l="0.78u")
        block.pcell("ptap1", x, bottom_tie, w="0.78u", l="0.78u")
        x += 2.0
    for y in (top_tie, bottom_tie):
        block.rect("Metal1", tap_x, y + 0.09, width + 0.6, y + 0.69)
    block.rect("Metal1", width, bottom_tie + 0.09, width + 0.6, top_tie + 0.69)
    for slot in (0, len(PATTERN) + 1):
        centre = slot * PITCH + 1.0
        block.rect("Metal1", centre - 0.3, LENGTH + 0.28, centre + 0.3, top_tie + 0.4)
        block.rect("Metal1", centre - 0.3, -0.28, centre + 0.3, bottom_tie + 0.4)
    block.label("Metal1", "VSS", tap_x + 0.4, top_tie + 0.39)

    return block.write(path)


if __name__ == "__main__":
    print(draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ls_network.gds"))
