#!/usr/bin/env python3
import math
import sys

import klayout.db as db

from rules import box_text, kit_layers, load, region, run

RULE = "LU.b"
REACH_UM = 20.0
LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "Cont.drawing"]
# the disc's polygon has its corners on the circle and rounded towards its centre, so the grown tie area
# stays inside the exact 20 um reach and the check is at most a few nanometres stricter than the rule
SIDES = 256


def disc(radius):
    points = []
    for step in range(SIDES):
        angle = 2 * math.pi * step / SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def check(paths, cell_name):
    layers = kit_layers(LAYERS)
    layout, cell = load(paths, cell_name)
    activ, psd, nsd_block, nwell, pwell_block, cont = (region(layout, cell, layers[name]) for name in LAYERS)

    # n+ active and substrate ties in the p-well
    pwell_out = nwell + pwell_block
    nplus = activ - psd - nsd_block - pwell_out
    ties = ((activ & psd) - pwell_out).overlapping(cont)
    n_areas = nplus.count()
    n_ties = ties.count()
    summary = f"cell={cell.name} n_areas={n_areas} ties={n_ties}"

    # no n+ area leaves the rule nothing to check, and that is refused rather than passed
    if n_areas == 0:
        print(f"{RULE}: ERROR nothing checked, no N+ area outside an NWell ({summary})")
        return 2

    reach = ties.minkowski_sum(disc(REACH_UM / layout.dbu)).merged()
    far = nplus - reach
    for part in far.each():
        print(f"{RULE}: N+ area farther than {REACH_UM:g} um from every substrate tie, "
              f"box {box_text(part.bbox(), layout.dbu)}")
    if far.is_empty():
        print(f"{RULE}: PASS {summary}")
        return 0
    print(f"{RULE}: FAIL {summary} violations={far.count()}")
    return 1


if __name__ == "__main__":
    sys.exit(run(RULE, "Checks the latch-up rule LU.b on a layout.", check))
