#!/usr/bin/env python3
"""IHP SG13G2 latch-up tie distance (LU.b) and wide-metal spacing of one GDS cell."""
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layers, from sg13g2.lyp
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LUB_DISTANCE = 20.0

# rule, layer, minimum space, width above, parallel run above (um)
WIDE_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    WIDE_RULES.append((f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0))
    WIDE_RULES.append((f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0))
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(4)
    if not head:
        raise CheckError(f"{path}: empty file")

    # KLayout also reads OASIS, DXF and CIF, so we insist on the GDS header
    # record to keep a stray file of another kind from passing as a layout.
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({error})") from None

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise CheckError(f"{path}: no cell named {top_name}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise CheckError(f"{path}: several top cells ({names}), name one")
    return layout, tops[0]


class Shapes:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region

    def units(self, microns):
        return int(round(microns / self.dbu))


def circle(radius, sides=None):
    # An inscribed polygon never reaches farther than the true circle, so the
    # distance found errs on the long side. The fine vertex count keeps the
    # sagitta below half a database unit.
    if sides is None:
        sides = max(128, 128 * math.ceil(math.pi * math.sqrt(radius) / 128))
    points = []
    for step in range(sides):
        angle = 2 * math.pi * step / sides
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def covers(nplus, ties, radius, sides=None):
    return (nplus - ties.minkowski_sum(circle(radius, sides))).is_empty()


def farthest(nplus, ties, low, high):
    # A fine circle costs about a second per step on a large cell, so we
    # bisect with coarse polygons first. An inscribed n-gon reaches between
    # cos(pi/n) and 1 times the radius, which bounds the next bracket.
    floor = low
    for sides in (32, 128, None):
        while high - low > 1:
            middle = (low + high) // 2
            if covers(nplus, ties, middle, sides):
                high = middle
            else:
                low = middle
        if sides:
            low = max(floor, int(low * math.cos(math.pi / sides)) - 1)
    return high


def latchup(shapes):
    activ = shapes.region(ACTIV)
    psd = shapes.region(PSD)
    nwell = shapes.region(NWELL)
    digisub = shapes.region(DIGISUB)

    # wells and diffusions as in the kit deck
    chip = db.Region(shapes.cell.bbox())
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - shapes.region(PWELL_BLOCK) - nwell - digisub_gap
    nactiv = activ - (psd + shapes.region(NSD_BLOCK))
    ties = (activ & psd & pwell).merged()
    nplus = (nactiv & pwell).merged()

    count = nplus.count()
    result = {"lub_nplus_areas": count, "lub_ties": ties.count()}
    if nplus.is_empty():
        return dict(result, lub_max_distance_um=0.0, lub_violations=0)
    if ties.is_empty():
        return dict(result, lub_max_distance_um=math.inf, lub_violations=count)

    limit = shapes.units(LUB_DISTANCE)
    uncovered = nplus - ties.minkowski_sum(circle(limit))
    violations = nplus.interacting(uncovered).count()

    if uncovered.is_empty():
        distance = farthest(nplus, ties, 0, limit)
    else:
        box = (nplus + ties).bbox()
        distance = farthest(nplus, ties, limit, int(math.hypot(box.width(), box.height())) + 1)
    return dict(result, lub_max_distance_um=distance * shapes.dbu, lub_violations=violations)


def wide_spacing(shapes, metal, source, space, width, run):
    half = shapes.units(width) // 2
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # Every space and notch of the merged layer is measured, with shielding,
    # and a pair counts when the part of it that lies along a wide line is
    # longer than the run. A line that touches the wide one is part of the same
    # polygon and so never pairs with it, but where it folds back beside the
    # wide line the notch is checked like any other space.
    beside = wide.sized(1)
    pairs = metal.space_check(shapes.units(space), metrics=db.Region.Projection)
    pairs = pairs.interacting(beside)
    longest = shapes.units(run)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            along = (db.Edges([edge]) & beside).merged()
            if any(piece.length() > longest for piece in along.each()):
                found.append(pair)
                break
    return found


def wide_report(shapes, metals):
    result = {}
    total = 0
    for rule, layer, space, width, run in WIDE_RULES:
        metal = metals[layer]
        source = metal - shapes.region(IND) if layer == "TopMetal2" else metal
        pairs = wide_spacing(shapes, metal, source, space, width, run)

        # shielding can split one violation into several pairs, so we count merged areas
        areas = db.Region()
        for pair in pairs:
            areas.insert(pair.polygon(0))
        count = areas.merged().count()

        name = rule.lower().replace(".", "_")
        result[f"{name}_violations"] = count
        if pairs:
            result[f"{name}_worst_space_um"] = min(pair.distance() for pair in pairs) * shapes.dbu
        total += count
    result["wide_space_violations"] = total
    return result


def show(name, value):
    if isinstance(value, float):
        print(f"{name} = {value:.3f}" if math.isfinite(value) else f"{name} = inf")
    else:
        print(f"{name} = {value}")


def main(arguments):
    if len(arguments) not in (1, 2):
        raise CheckError("usage: kit_rules.py GDS [TOPCELL]")
    layout, cell = load(arguments[0], arguments[1] if len(arguments) == 2 else None)
    shapes = Shapes(layout, cell)

    metals = {name: shapes.region(layer) for name, layer in METALS.items()}
    if shapes.region(ACTIV).is_empty() and all(metal.is_empty() for metal in metals.values()):
        raise CheckError(f"cell {cell.name} has no shapes on Activ, Metal1 to Metal5 or TopMetal2")

    report = latchup(shapes)
    report.update(wide_report(shapes, metals))
    for name, value in report.items():
        show(name, value)

    passed = report["lub_violations"] == 0 and report["wide_space_violations"] == 0
    print("RULES PASS" if passed else "RULES FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CheckError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        sys.exit(2)
