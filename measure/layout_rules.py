# ----------------------------------------------------------------------------
# layout_rules.py    latch-up tie distance and wide-metal spacing
# ----------------------------------------------------------------------------
import math
import sys

import klayout.db as db

LAYERS = {
    "Activ":     (1, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# (metal, wider than, parallel run above, least space), all in um
SPACING = [
    ("Metal1", 0.30, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.60),
    *((metal, 0.39, 1.0, 0.24) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")),
    *((metal, 10.0, 10.0, 0.60) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")),
    ("TopMetal2", 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path):
    """Flat regions of every layer that the rules read, in database units."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutError(f"{path}: cannot read ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return layout.dbu, regions


def disc(radius):
    """Polygon inscribed in a circle, so that sizing by it never overstates reach."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / 64)),
                       round(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)]
    return db.Polygon(points)


def tie_misses(dbu, regions):
    """Parts of N+ active outside an n-well farther than TIE_REACH from a substrate tie."""
    substrate = regions["Activ"] - regions["NWell"]
    nplus = substrate - regions["pSD"]
    ties = substrate & regions["pSD"]
    if nplus.is_empty():
        return []
    reach = ties.minkowski_sum(disc(TIE_REACH / dbu)) if not ties.is_empty() else db.Region()
    missed = nplus - reach
    return [polygon.bbox().to_dtype(dbu) for polygon in missed.each()]


def spacing_misses(dbu, regions, metal, width, run, space):
    """Edge pairs closer than space between a line wider than width and another shape."""
    merged = regions[metal]
    half = round(width / 2 / dbu)
    # a line exactly width wide vanishes here, so only wider ones remain
    wide = merged.sized(-half).sized(half) & merged
    found = []
    for owner in merged.interacting(wide).each():
        own = db.Region(owner)
        others = merged - own
        if others.is_empty():
            continue
        pairs = (wide & own).separation_check(
            others, round(space / dbu), False, db.Region.Projection, None,
            round(run / dbu) + 1, None)
        found += [pair.bbox().to_dtype(dbu) for pair in pairs.each()]
    return found


def check(path):
    """{rule: [places]} of every miss in one GDS file."""
    dbu, regions = load(path)
    misses = {"LU.b": tie_misses(dbu, regions)}
    for metal, width, run, space in SPACING:
        rule = f"{metal} space {space} beside width > {width} run > {run}"
        misses[rule] = spacing_misses(dbu, regions, metal, width, run, space)
    return misses


def main(paths):
    if not paths:
        print("layout_rules: no GDS named")
        return 2
    failed = False
    for path in paths:
        try:
            misses = check(path)
        except LayoutError as error:
            print(f"FAIL {error}")
            failed = True
            continue
        total = sum(len(places) for places in misses.values())
        for rule, places in misses.items():
            for place in places[:5]:
                print(f"  {path}: {rule} at {place}")
        print(f"{'FAIL' if total else 'PASS'} {path}: {total} misses over {len(misses)} rules")
        failed |= bool(total)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
