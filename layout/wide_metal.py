#!/usr/bin/env python3
import math
import sys

import klayout.db as db

from rules import box_text, kit_layers, load, region, run

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]
INDUCTOR = "IND.drawing"

# rule, layer, width a line must exceed, parallel run it must exceed, least space (um)
RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
              (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


def violations(metal, inductor, width, run, space, dbu):
    # wide part of a line, as the kit deck opens it
    source = metal - inductor if inductor is not None else metal
    half = math.floor(width / dbu / 2 + 1e-6)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # shielding stays off because a line's own edge, shared with its wide part, would otherwise hide the
    # neighbour from the check
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                   round(run / dbu) + 1, None, False)
    found = {}
    for pair in pairs.each():
        box = pair.bbox()
        key = (box.left, box.bottom, box.right, box.top)
        found[key] = min(found.get(key, pair.distance()), pair.distance())
    return [(db.Box(*key), distance) for key, distance in sorted(found.items())]


def check(paths, cell_name):
    names = {metal: f"{metal}.drawing" for metal in METALS}
    layers = kit_layers(list(names.values()) + [INDUCTOR])
    layout, cell = load(paths, cell_name)
    dbu = layout.dbu
    metals = {metal: region(layout, cell, layers[names[metal]]) for metal in METALS}
    inductor = region(layout, cell, layers[INDUCTOR])
    summary = f"cell={cell.name} " + " ".join(f"{metal}={metals[metal].count()}" for metal in METALS)

    if all(shapes.is_empty() for shapes in metals.values()):
        print(f"WIDE: ERROR nothing checked, no shape on {', '.join(METALS)} ({summary})")
        return 2

    count = 0
    for rule, metal, width, run, space in RULES:
        excluded = inductor if metal == "TopMetal2" else None
        for box, distance in violations(metals[metal], excluded, width, run, space, dbu):
            print(f"WIDE: {rule} {metal} space {distance * dbu:.3f} um below {space:g} um beside a line wider "
                  f"than {width:g} um over a run above {run:g} um, box {box_text(box, dbu)}")
            count += 1
    if count == 0:
        print(f"WIDE: PASS {summary}")
        return 0
    print(f"WIDE: FAIL {summary} violations={count}")
    return 1


if __name__ == "__main__":
    sys.exit(run("WIDE", "Checks the wide-metal spacing rules on a layout.", check))
