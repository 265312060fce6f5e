"""Two of the PDK's layout rules, measured apart from its DRC deck."""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH = 20.0

# rule, metal, a line is wide above this width (um), least space beside it (um), parallel run above which it holds (um)
WIDE_SPACING = [("M1.e", "Metal1", 0.3, 0.22, 1.0)]
WIDE_SPACING += [(f"M{n}.e", f"Metal{n}", 0.39, 0.24, 1.0) for n in range(2, 6)]
WIDE_SPACING += [(f"M{n}.f", f"Metal{n}", 10.0, 0.6, 10.0) for n in range(1, 6)]
WIDE_SPACING += [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]

# rule: the layer that it judges, and the layers that it reads beside it
NEEDS = {"LU.b": ("Activ", ("pSD", "NWell", "Cont"))}
NEEDS.update((rule, (metal, ())) for rule, metal, *_ in WIDE_SPACING)


class RuleError(Exception):
    pass


@dataclass
class Result:
    places: list = field(default_factory=list)
    cannot_run: str = ""
    not_applicable: str = ""
    notes: list = field(default_factory=list)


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


def untied(regions, dbu, reach=TIE_REACH):
    """Parts of N+ activ outside NWell farther than reach from a contacted substrate tie (LU.b)."""
    activ, implant, well = regions["Activ"], regions["pSD"], regions["NWell"]
    nplus = activ - implant - well
    ties = (activ & implant - well).interacting(regions["Cont"])

    # a polygon inside the circle, so that no corner counts as nearer than it is
    points = 64
    radius = reach / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                  round(radius * math.sin(2 * math.pi * k / points))) for k in range(points)])
    covered = db.Region()
    for tie in ties.each():
        covered.insert(tie.minkowski_sum(circle, False))
    return list((nplus - covered.merged()).each())


def crowded(lines, dbu, wide, space, run):
    """Places where a line wider than wide has a neighbour nearer than space over more than run."""
    half = round(wide / 2 / dbu)
    wide_parts = lines.sized(-half).sized(half)

    # shielding off: the wide part's edges lie on its own line's edges, and would hide a
    # wide neighbour
    found = lines.separation_check(wide_parts, round(space / dbu), False, db.Metrics.Euclidian,
                                   None, round(run / dbu) + 1, None, False)
    places = {}
    for pair in found.each():
        box = pair.bbox()
        places[(box.left, box.bottom, box.right, box.top)] = pair   # two wide lines are found from both sides
    return list(places.values())


def check(path, name=None, absent=None):
    """{rule: Result}, with places in um. absent: {layer: why the cell does not draw it}."""
    absent = absent or {}
    if unknown := sorted(set(absent) - set(LAYERS)):
        raise RuleError(f"no rule reads {', '.join(unknown)}")
    if blank := sorted(layer for layer, reason in absent.items() if not reason.strip()):
        raise RuleError(f"no reason given for {', '.join(blank)} being absent")
    layout, cell = read(path, name)
    regions = {layer: region(layout, cell, number) for layer, number in LAYERS.items()}
    if drawn := [layer for layer in absent if not regions[layer].is_empty()]:
        raise RuleError(f"{', '.join(drawn)} declared absent but drawn in {cell.name}")

    results = {}
    for rule, (judged, beside) in NEEDS.items():
        result = results[rule] = Result()
        if judged in absent:
            result.not_applicable = f"{judged} is not drawn ({absent[judged]})"
            continue

        # an empty layer that was not declared absent stops the rule, since it may be a broken input
        missing = [layer for layer in (judged, *beside) if regions[layer].is_empty() and layer not in absent]
        if missing:
            result.cannot_run = f"{', '.join(missing)} not drawn in {cell.name}"
            continue
        result.notes = [f"{layer} is not drawn ({absent[layer]})" for layer in beside if layer in absent]

        if rule == "LU.b":
            places = [polygon.bbox() for polygon in untied(regions, layout.dbu)]
        else:
            _, metal, wide, space, run = next(one for one in WIDE_SPACING if one[0] == rule)
            places = [pair.bbox() for pair in crowded(regions[metal], layout.dbu, wide, space, run)]
        result.places = [place.to_dtype(layout.dbu) for place in places]
    return results


def main(arguments):
    parser = argparse.ArgumentParser(prog="rules.py")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--absent", nargs=2, action="append", default=[], metavar=("LAYER", "REASON"),
                        help=f"a layer that the cell does not draw, and why; one of {', '.join(LAYERS)}")
    try:
        options = parser.parse_args(arguments)
    except SystemExit:
        return 2
    absent = {}
    for layer, reason in options.absent:
        if layer in absent:
            print(f"layout rules: {layer} declared absent twice", file=sys.stderr)
            return 2
        absent[layer] = reason

    try:
        results = check(options.gds, options.cell, absent)
    except RuleError as error:
        print(f"layout rules: {error}", file=sys.stderr)
        return 1

    for rule, result in results.items():
        if result.not_applicable:
            print(f"{rule}: not applicable, {result.not_applicable}")
        elif result.cannot_run:
            print(f"{rule}: cannot run, {result.cannot_run}")
        else:
            shown = ", ".join(str(place) for place in result.places[:3])
            notes = "".join(f", {note}" for note in result.notes)
            print(f"{rule}: {len(result.places)} violations" + (f" at {shown}" if shown else "") + notes)

    total = sum(len(result.places) for result in results.values())
    idle = [rule for rule, result in results.items() if result.not_applicable]
    failed = [rule for rule, result in results.items() if result.cannot_run]
    ran = len(results) - len(idle) - len(failed)
    print(f"layout rules: {total} violations in {options.gds}, {ran} rules run, {len(idle)} not applicable"
          + (f" ({', '.join(idle)})" if idle else "")
          + f", {len(failed)} could not run" + (f" ({', '.join(failed)})" if failed else ""))
    if ran == 0:
        print("layout rules: no rule ran", file=sys.stderr)
    return 1 if total or failed or ran == 0 else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
