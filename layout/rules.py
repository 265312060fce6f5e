"""Two of the PDK's layout rules, measured apart from its DRC deck.

python3 layout/rules.py GDS [CELL] prints each rule's violations and exits 1 on any
violation or on a file that cannot be read.
"""

import math
import os
import sys

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}

TIE_REACH = 20.0

# rule, metal, a line is wide above this width (um), least space beside it (um), parallel run above which it holds (um)
WIDE_SPACING = [("M1.e", "M1", 0.3, 0.22, 1.0)]
WIDE_SPACING += [(f"{metal}.e", metal, 0.39, 0.24, 1.0) for metal in ("M2", "M3", "M4", "M5")]
WIDE_SPACING += [(f"{metal}.f", metal, 10.0, 0.6, 10.0) for metal in ("M1", "M2", "M3", "M4", "M5")]
WIDE_SPACING += [("TM2.bR", "TM2", 5.0, 5.0, 50.0)]


class RuleError(Exception):
    pass


def read(path, name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: {error}")
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise RuleError(f"{path} has no cell {name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name the one to check")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def untied(layout, cell, reach=TIE_REACH):
    """Parts of N+ activ outside NWell farther than reach from a contacted substrate tie (LU.b)."""
    activ, implant, well = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - implant - well
    ties = (activ & implant - well).interacting(region(layout, cell, CONT))

    # a polygon inside the circle, so that no corner counts as nearer than it is
    points = 64
    radius = reach / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                  round(radius * math.sin(2 * math.pi * k / points))) for k in range(points)])
    covered = db.Region()
    for tie in ties.each():
        covered.insert(tie.minkowski_sum(circle, False))
    return list((nplus - covered.merged()).each())


def crowded(layout, cell, metal, wide, space, run):
    """Places where a line wider than wide has a neighbour nearer than space over more than run."""
    lines = region(layout, cell, METALS[metal])
    half = round(wide / 2 / layout.dbu)
    wide_parts = lines.sized(-half).sized(half)

    # shielding off: the wide part's edges lie on its own line's edges, and would hide a
    # wide neighbour
    found = lines.separation_check(wide_parts, round(space / layout.dbu), False, db.Metrics.Euclidian,
                                   None, round(run / layout.dbu) + 1, None, False)
    places = {}
    for pair in found.each():
        box = pair.bbox()
        places[(box.left, box.bottom, box.right, box.top)] = pair   # two wide lines are found from both sides
    return list(places.values())


def check(path, name=None):
    """{rule: [places in um]}."""
    layout, cell = read(path, name)
    scale = layout.dbu
    found = {"LU.b": [polygon.bbox().to_dtype(scale) for polygon in untied(layout, cell)]}
    for rule, metal, wide, space, run in WIDE_SPACING:
        places = [pair.bbox().to_dtype(scale) for pair in crowded(layout, cell, metal, wide, space, run)]
        found[rule] = found.get(rule, []) + places
    return found


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        found = check(*arguments)
    except RuleError as error:
        print(f"layout rules: {error}", file=sys.stderr)
        return 1
    for rule, places in found.items():
        shown = ", ".join(str(place) for place in places[:3])
        print(f"{rule}: {len(places)} violations" + (f" at {shown}" if places else ""))
    total = sum(len(places) for places in found.values())
    print(f"layout rules: {total} violations in {arguments[0]}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
