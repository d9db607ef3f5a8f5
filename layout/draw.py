#!/usr/bin/env python3
# run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=build/gds -r layout/draw.py
import os

import pya

# lengths in nm
PITCH_X = 3180
PITCH_Y = 3315
HALF_X = PITCH_X // 2
BOTTOM = -1100
TOP = BOTTOM + PITCH_Y

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal1.pin": (8, 2), "Metal1.label": (8, 25), "pSD": (14, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.label": (10, 25), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.label": (30, 25), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.label": (50, 25),
    "Via4": (66, 0), "Metal5": (67, 0), "Metal5.pin": (67, 2), "Metal5.label": (67, 25),
}

# access, pull-down and pull-up of the left half, by the outer end of each PCell
DEVICES = (("nmos", "0.2u", "0.13u", 1485, 10), ("nmos", "0.32u", "0.13u", 915, 0),
           ("pmos", "0.15u", "0.4u", 1215, 1360))

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def layer(name):
    return layout.layer(*LAYERS[name])


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def device(cell, kind, w, l, x, y):
    pcell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": "1"})
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(x, y)))


def label(cell, name, text, x, y):
    # a pin shape and a text, on the metal that carries the port
    metal = name.split(".")[0]
    box(cell, metal + ".pin", x - 80, y - 80, x + 80, y + 80)
    cell.shapes(layer(metal + ".label")).insert(pya.Text(text, pya.Trans(x, y)))


def via_stack(cell, x, y, top):
    # contact-free stack from Metal1 up to Metal2, Metal3 or Metal4 at one point
    box(cell, "Metal1", x - 145, y - 105, x + 145, y + 105)
    box(cell, "Via1", x - 95, y - 95, x + 95, y + 95)
    box(cell, "Metal2", x - 200, y - 200, x + 200, y + 200)
    if top >= 3:
        box(cell, "Via2", x - 95, y - 95, x + 95, y + 95)
        box(cell, "Metal3", x - 200, y - 200, x + 200, y + 200)
    if top >= 4:
        box(cell, "Via3", x - 95, y - 95, x + 95, y + 95)
        box(cell, "Metal4", x - 200, y - 200, x + 200, y + 200)


def mos(cell, kind, width, length, fingers, trans):
    # width is the total over all fingers, in nm
    params = {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u", "ng": str(fingers)}
    pcell = layout.create_cell(kind, "SG13_dev", params)
    cell.insert(pya.CellInstArray(pcell.cell_index(), trans))


def column_x(x0, length, k):
    # centre of contact column k of a device whose diffusion starts at x0
    return x0 + 150 + k * (length + 380)


def gate_x(x0, length, k):
    # left edge of gate k (from 1) of the same device
    return x0 + 340 + (k - 1) * (length + 380)


def cut(cell, level, x, y, tall=False):
    # one via from Metal<level> to the metal above, with a Metal1 landing when level is 1; a tall
    # landing sits on a device's contact column
    box(cell, f"Via{level}", x - 95, y - 95, x + 95, y + 95)
    if level == 1:
        half_x, half_y = (105, 145) if tall else (145, 160)
        box(cell, "Metal1", x - half_x, y - half_y, x + half_x, y + half_y)


def pad(cell, name, x, y, half_x=200, half_y=200):
    box(cell, name, x - half_x, y - half_y, x + half_x, y + half_y)


def rail(cell, y, tie, taps=(0,)):
    # supply rail across the column, with a substrate tie or a well tap at each x of taps
    box(cell, "Metal1", -HALF_X, y - 150, HALF_X, y + 150)
    for x in taps:
        box(cell, "Activ", x - 250, y - 150, x + 250, y + 150)
        box(cell, "Cont", x - 80, y - 80, x + 80, y + 80)
        if tie:
            box(cell, "pSD", x - 320, y - 200, x + 320, y + 200)


def poly_contact(cell, x, y):
    box(cell, "GatPoly", x - 150, y - 150, x + 150, y + 150)
    box(cell, "Cont", x - 80, y - 80, x + 80, y + 80)


def draw_tile():
    tile = layout.create_cell("bitcell_tile")

    for side in (-1, 1):
        def sx(a, b):
            return (side * a, side * b) if side > 0 else (side * b, side * a)

        # access and pull-down share the storage-node diffusion; the right half is the left mirrored
        for kind, w, l, x, y in DEVICES:
            pcell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": "1"})
            trans = pya.Trans(pya.Trans.M90, x, y) if side > 0 else pya.Trans(-x, y)
            tile.insert(pya.CellInstArray(pcell.cell_index(), trans))

        # gate columns from pull-down to pull-up, and access gates down to the word-line poly
        x1, x2 = sx(445, 575)
        box(tile, "GatPoly", x1, 500, x2, 1255)
        x1, x2 = sx(985, 1115)
        box(tile, "GatPoly", x1, -575, x2, -120)

        # bitline contact landing and via to the Metal2 bitline
        x1, x2 = sx(1230, 1440)
        box(tile, "Metal1", x1, -80, x2, 400)
        x1, x2 = sx(1240, 1430)
        box(tile, "Via1", x1, 65, x2, 255)
        x1, x2 = sx(1235, 1435)
        box(tile, "Metal2", x1, BOTTOM, x2, TOP)

        # ground from the pull-down source to the rail
        x1, x2 = sx(175, 335)
        box(tile, "Metal1", x1, BOTTOM, x2, 320)

        # supply from the pull-up source to the rail
        x1, x2 = sx(145, 305)
        box(tile, "Metal1", x1, 1380, x2, TOP)

        # storage node: pull-down drain up to the pull-up drain
        x1, x2 = sx(685, 845)
        box(tile, "Metal1", x1, 0, x2, 1590)
        x1, x2 = sx(685, 1145)
        box(tile, "Metal1", x1, 1380, x2, 1590)

        # word-line strap, poly to Metal3
        poly_contact(tile, side * 655, -510)
        box(tile, "Metal1", side * 655 - 105, -760, side * 655 + 105, -320)
        box(tile, "Via1", side * 655 - 95, -605, side * 655 + 95, -415)
        box(tile, "Metal2", side * 655 - 100, -870, side * 655 + 100, -150)
        box(tile, "Via2", side * 655 - 95, -605, side * 655 + 95, -415)

    # joined pull-up sources
    box(tile, "Activ", -375, 1360, 375, 1660)

    # word-line poly joining both access gates
    box(tile, "GatPoly", -1115, -575, 1115, -445)

    # cross-coupling: q to the right gate column, qb to the left one
    poly_contact(tile, 370, 600)
    box(tile, "GatPoly", 445, 450, 575, 750)
    box(tile, "Metal1", -845, 520, 500, 680)
    poly_contact(tile, -370, 960)
    box(tile, "GatPoly", -575, 810, -445, 1110)
    box(tile, "Metal1", -500, 880, 845, 1040)

    # supply verticals on Metal2 join the rails of every row pair
    box(tile, "Metal2", -310, BOTTOM - 150, -110, TOP + 150)
    box(tile, "Via1", -305, BOTTOM - 95, -115, BOTTOM + 95)
    box(tile, "Metal2", 110, BOTTOM - 150, 310, TOP + 150)
    box(tile, "Via1", 115, TOP - 95, 305, TOP + 95)

    # rails, word line and ties, shared with the mirrored neighbours
    box(tile, "Metal1", -HALF_X, BOTTOM - 150, HALF_X, BOTTOM + 150)
    box(tile, "Metal1", -HALF_X, TOP - 150, HALF_X, TOP + 150)
    box(tile, "Metal3", -HALF_X, -630, HALF_X, -390)
    box(tile, "Activ", -250, BOTTOM - 150, 250, BOTTOM + 150)
    box(tile, "pSD", -320, BOTTOM - 200, 320, BOTTOM + 200)
    box(tile, "Cont", -80, BOTTOM - 80, 80, BOTTOM + 80)
    box(tile, "Activ", -250, TOP - 150, 250, TOP + 150)
    box(tile, "Cont", -80, TOP - 80, 80, TOP + 80)
    box(tile, "NWell", -HALF_X, 1050, HALF_X, TOP + 400)
    return tile


def tile_trans(column, row, x0=0):
    # odd columns mirror about the vertical axis, odd rows about the horizontal one
    x = x0 + column * PITCH_X
    if row % 2 == 0:
        return pya.Trans(pya.Trans.M90 if column % 2 else pya.Trans.R0, x, row * PITCH_Y)
    y = row * PITCH_Y + TOP + BOTTOM
    return pya.Trans(pya.Trans.R180 if column % 2 else pya.Trans.M0, x, y)


def place(parent, cell, column, row, x0=0):
    parent.insert(pya.CellInstArray(cell.cell_index(), tile_trans(column, row, x0)))


def tile_box(cell, name, trans, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.Box(x1, y1, x2, y2).transformed(trans))


def bitline_x(column, complement):
    x = -1335 if not complement else 1335
    return column * PITCH_X + (-x if column % 2 else x)


def row_y(row, offset):
    # y of a feature drawn at offset in an unmirrored tile
    if row % 2 == 0:
        return row * PITCH_Y + offset
    return row * PITCH_Y + TOP + BOTTOM - offset


def draw_bitcell(tile):
    cell = layout.create_cell("bitcell")
    place(cell, tile, 0, 0)
    label(cell, "Metal2", "BL", -1335, 1500)
    label(cell, "Metal2", "BLB", 1335, 1500)
    label(cell, "Metal3", "WL", 0, -510)
    label(cell, "Metal1", "VDD", 0, TOP)
    label(cell, "Metal1", "VSS", 0, BOTTOM)
    return cell


def draw_array(tile, columns=16, rows=16):
    cell = layout.create_cell("array_16x16")
    for row in range(rows):
        for column in range(columns):
            place(cell, tile, column, row)
    for column in range(columns):
        label(cell, "Metal2", f"BL{column}", bitline_x(column, False), row_y(0, 1500))
        label(cell, "Metal2", f"BLB{column}", bitline_x(column, True), row_y(0, 1500))
    for row in range(rows):
        label(cell, "Metal3", f"WL{row}", -HALF_X + 200, row_y(row, -510))
    label(cell, "Metal1", "VDD", 0, row_y(0, TOP))
    label(cell, "Metal1", "VSS", 0, row_y(0, BOTTOM))
    return cell


def draw_replica(tile, gap=1000, loads=12, offs=12, replicas=4):
    cell = layout.create_cell("replica_column")
    column_a = PITCH_X + gap
    rows = offs + replicas

    # load column: bitlines on the supply, word lines on RWL
    for row in range(loads):
        place(cell, tile, 0, row)
        trans = tile_trans(0, row)
        tile_box(cell, "Via3", trans, -95, -605, 95, -415)
        if row % 2 == 0:
            for x in (-1335, 1335):
                tile_box(cell, "Via1", trans, x - 95, TOP - 95, x + 95, TOP + 95)
    box(cell, "Metal4", -100, row_y(0, -510) - 200, 100, row_y(loads - 1, -510) + 100)

    # replica column: off cells, then the replica cells at the far end of RWL
    for row in range(rows):
        place(cell, tile, 1, row, gap)
        trans = tile_trans(1, row, gap)
        if row < offs:
            tile_box(cell, "Via2", trans, -305, -605, -115, -415)
        else:
            tile_box(cell, "Via3", trans, -95, -605, 95, -415)
            for x in (-765, 765):
                for name, half in (("Metal1", None), ("Via1", 95), ("Metal2", 200), ("Via2", 95),
                                   ("Metal3", 200), ("Via3", 95), ("Metal4", 200)):
                    if half is None:
                        # the qb pad reaches down to the qb line, leaving no notch
                        edge = (-985, -620, 1190) if x < 0 else (620, 985, 1040)
                        tile_box(cell, name, trans, edge[0], edge[2], edge[1], 1400)
                    else:
                        tile_box(cell, name, trans, x - half, 1295 - half, x + half, 1295 + half)

    # RWL from the load column over to the replica cells
    jog = row_y(offs, -510) - 700
    box(cell, "Metal4", -100, row_y(loads - 1, -510), 100, jog + 100)
    box(cell, "Metal4", -100, jog - 100, column_a + 100, jog + 100)
    box(cell, "Metal4", column_a - 100, jog - 100, column_a + 100, row_y(rows - 1, -510) + 200)

    # rails and well bridged across the gap between the columns
    for row in range(loads):
        for edge in (BOTTOM, TOP):
            y = row_y(row, edge)
            box(cell, "Metal1", HALF_X, y - 150, column_a - HALF_X, y + 150)
        y1, y2 = row_y(row, 1050), row_y(row, TOP + 400)
        box(cell, "NWell", HALF_X, y1, column_a - HALF_X, y2)

    # reset device above the last row, its drain on the RQB line
    top_rail = row_y(rows - 1, BOTTOM)
    origin_x, origin_y = column_a - 1425, top_rail + 380
    device(cell, "nmos", "0.4u", "0.13u", origin_x, origin_y)
    box(cell, "Metal1", origin_x + 70, top_rail, origin_x + 230, origin_y + 400)
    via_stack(cell, column_a - 765, origin_y + 200, 4)
    box(cell, "GatPoly", origin_x + 340, origin_y + 580, origin_x + 470, origin_y + 850)
    poly_contact(cell, origin_x + 405, origin_y + 1000)
    box(cell, "Metal1", origin_x + 305, origin_y + 870, origin_x + 505, origin_y + 1320)

    # joined storage nodes
    node_y = [row_y(row, 1295) for row in range(offs, rows)]
    for x in (column_a - 765, column_a + 765):
        box(cell, "Metal4", x - 100, min(node_y), x + 100, max(node_y))
    box(cell, "Metal4", column_a - 865, max(node_y), column_a - 665, origin_y + 200)

    label(cell, "Metal4", "RWL", 0, row_y(0, -510))
    label(cell, "Metal2", "RBL", column_a + 1335, row_y(0, 1500))
    label(cell, "Metal2", "RBLB", column_a - 1335, row_y(0, 1500))
    label(cell, "Metal4", "RQB", column_a - 765, origin_y + 200)
    label(cell, "Metal4", "RQ", column_a + 765, max(node_y))
    label(cell, "Metal1", "RRST", origin_x + 405, origin_y + 1200)
    label(cell, "Metal1", "VDD", 0, row_y(0, TOP))
    label(cell, "Metal1", "VSS", 0, row_y(0, BOTTOM))
    return cell


# word-line driver and predecoder gates, one row pitch tall: NMOS below a gap that holds the gate
# contacts, PMOS above it in the well, both 0.18 um clear of the rails
N_TOP, P_BOTTOM = 180, 840
N_FLOOR, P_CEILING = -770, 1885
GAP_Y = 510
# Metal2 tracks across the bands; track a lies under the array's word line
TRACK_A, TRACK_B, TRACK_C = -510, -50, 1200
# Metal3 pin levels at the west edge, by input; the third level also takes a gate's output back west
LEVELS = (510, -50, 1100)
# substrate tie and well tap, and the VSS and VDD straps, at the west end of every gate
TIE_X, STRAPS_X = 600, (250, 950)
FIRST_COLUMN = 1320
# the array's first access device is 0.105 um inside its edge, so near the edge the driver's well rises
# to the array's own well height, and the driver's devices keep 0.31 um clear of that step
EDGE_WELL = 160
EDGE_CLEAR = 470

# widths in nm, as in the schematics; each device is split into the fewest equal fingers that fit its band
WL_DRIVER = {"Mn3": 1200, "Mn2": 1200, "Mn1": 1200, "Mp3": 2000, "Mp2": 1000, "Mp1": 1000,
             "Mdn": 1600, "Mdp": 2400}
PREDECODE = {"Mn2": 600, "Mn1": 600, "Mp2": 450, "Mp1": 450, "Mon": 500, "Mop": 1000}
ADDRESS_INVERTER = {"Mn": 300, "Mp": 600}


def fingers(width, height):
    # each finger a whole number of 10 nm
    count = -(-width // height)
    while width % (10 * count):
        count += 1
    return count, width // count


def strips(x, count):
    return [x + 150 + 510 * k for k in range(count + 1)]


def column(cell, x, n_width, p_width, contact_x):
    """An NMOS under the gap and a PMOS over it, their gates joined across the gap and contacted
    at contact_x. Returns the strip x of each device and the column's width."""
    n_count, n_finger = fingers(n_width, N_TOP - N_FLOOR)
    p_count, p_finger = fingers(p_width, P_CEILING - P_BOTTOM)
    for kind, width, count, y in (("nmos", n_width, n_count, N_TOP - n_finger),
                                  ("pmos", p_width, p_count, P_BOTTOM)):
        pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{width / 1000:g}u", "l": "0.13u", "ng": str(count)})
        cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(x, y)))

    count = max(n_count, p_count)
    box(cell, "GatPoly", min(x + 340, contact_x - 150), N_TOP + 70,
        max(x + 510 * count - 40, contact_x + 150), P_BOTTOM - 70)
    box(cell, "Cont", contact_x - 80, GAP_Y - 80, contact_x + 80, GAP_Y + 80)
    box(cell, "Metal1", contact_x - 150, GAP_Y - 150, contact_x + 150, GAP_Y + 150)
    n_strips = [(s, N_TOP - n_finger, N_TOP) for s in strips(x, n_count)]
    p_strips = [(s, P_BOTTOM, P_BOTTOM + p_finger) for s in strips(x, p_count)]
    return n_strips, p_strips, 300 + 510 * count


def to_rail(cell, strip, rail):
    x, y1, y2 = strip
    box(cell, "Metal1", x - 80, min(y1, rail), x + 80, max(y2, rail))


def to_track(cell, strip, y):
    x, y1, y2 = strip
    box(cell, "Metal1", x - 80, min(y1, y - 145), x + 80, max(y2, y + 145))
    box(cell, "Metal1", x - 105, y - 145, x + 105, y + 145)
    box(cell, "Via1", x - 95, y - 95, x + 95, y + 95)


def track(cell, y, xs):
    box(cell, "Metal2", min(xs) - 145, y - 100, max(xs) + 145, y + 100)


def draw_gate(name, names, inputs, inverter, edge=False):
    """NAND of the inputs, the first nearest VSS, into an inverter; with no inputs, the inverter alone.

    inputs are (NMOS, PMOS) names in the width table, the inverter likewise. The input pins are on
    Metal3 at the west edge, one level each. The output leaves at the east edge under the array's
    word line when edge is set, and otherwise goes back west on the last level.
    """
    cell = layout.create_cell(name)
    x = FIRST_COLUMN
    contacts = []
    nand = []
    for n_name, p_name in inputs:
        contact = x + 405
        nand.append(column(cell, x, names[n_name], names[p_name], contact))
        contacts.append(contact)
        x += nand[-1][2] + 210
    n_name, p_name = inverter
    gate_x = x + 150
    n_inv, p_inv, width = column(cell, x, names[n_name], names[p_name], gate_x)
    active_end = x + width

    # rails, ties and straps
    east = active_end + (EDGE_CLEAR if edge else 400)
    for y in (BOTTOM, TOP):
        box(cell, "Metal1", 0, y - 150, east, y + 150)
    box(cell, "Activ", TIE_X - 250, BOTTOM - 150, TIE_X + 250, BOTTOM + 150)
    box(cell, "pSD", TIE_X - 320, BOTTOM - 200, TIE_X + 320, BOTTOM + 200)
    box(cell, "Cont", TIE_X - 80, BOTTOM - 80, TIE_X + 80, BOTTOM + 80)
    box(cell, "Activ", TIE_X - 250, TOP - 150, TIE_X + 250, TOP + 150)
    box(cell, "Cont", TIE_X - 80, TOP - 80, TIE_X + 80, TOP + 80)
    for strap, rail in zip(STRAPS_X, (BOTTOM, TOP)):
        box(cell, "Metal2", strap - 100, BOTTOM - 150, strap + 100, TOP + 150)
        box(cell, "Via1", strap - 95, rail - 95, strap + 95, rail + 95)
    # one implant over the PMOS up to the supply rail, which merges with the mirrored row's
    box(cell, "pSD", FIRST_COLUMN - 180, P_BOTTOM - 300, active_end + 180, TOP)
    if edge:
        box(cell, "NWell", 0, N_TOP + 310, east - EDGE_WELL, TOP + 400)
        box(cell, "NWell", east - EDGE_WELL, 1050, east, TOP + 400)
    else:
        box(cell, "NWell", 0, N_TOP + 310, east, TOP + 400)

    # NMOS stack from VSS, each drain the next source; its nodes alternate between tracks a and b, and
    # the last, the NAND output, goes up past the inverter's gate to the PMOS drains on track c
    if nand:
        nodes = [[] for _ in nand]
        for index, (n_strips, p_strips, _) in enumerate(nand):
            for k, strip in enumerate(n_strips):
                if k % 2:
                    nodes[index].append(strip)
                elif index:
                    nodes[index - 1].append(strip)
                else:
                    to_rail(cell, strip, BOTTOM)
            for k, strip in enumerate(p_strips):
                if k % 2 == 0:
                    to_rail(cell, strip, TOP)
        for index, node in enumerate(nodes):
            y = TRACK_A if index % 2 == 0 else TRACK_B
            for strip in node:
                to_track(cell, strip, y)
            track(cell, y, [strip[0] for strip in node] + ([gate_x] if index == len(nodes) - 1 else []))

        drains = [strip for _, p_strips, _ in nand for strip in p_strips[1::2]]
        for strip in drains:
            to_track(cell, strip, TRACK_C)
        track(cell, TRACK_C, [strip[0] for strip in drains] + [gate_x])
        box(cell, "Metal2", gate_x - 100, y - 100, gate_x + 100, TRACK_C + 100)
        box(cell, "Via1", gate_x - 95, GAP_Y - 95, gate_x + 95, GAP_Y + 95)
    else:
        contacts.append(gate_x)

    # input pins, each on its level and stepped to its contact
    for contact, level in zip(contacts, LEVELS):
        via_stack(cell, contact, GAP_Y, 3)
        box(cell, "Metal3", 0, level - 100, contact + 100, level + 100)
        box(cell, "Metal3", contact - 100, min(level, GAP_Y) - 100, contact + 100, max(level, GAP_Y) + 100)

    # inverter: sources on the rails, drains on tracks a and c, joined over the gap
    for k, strip in enumerate(n_inv):
        if k % 2 == 0:
            to_rail(cell, strip, BOTTOM)
        else:
            to_track(cell, strip, TRACK_A)
    for k, strip in enumerate(p_inv):
        if k % 2 == 0:
            to_rail(cell, strip, TOP)
        else:
            to_track(cell, strip, TRACK_C)
    output_x = n_inv[1][0]
    track(cell, TRACK_A, [strip[0] for strip in n_inv[1::2]])
    track(cell, TRACK_C, [strip[0] for strip in p_inv[1::2]])
    box(cell, "Metal2", output_x - 100, TRACK_A - 100, output_x + 100, TRACK_C + 100)
    if edge:
        box(cell, "Via2", output_x - 95, TRACK_A - 95, output_x + 95, TRACK_A + 95)
        box(cell, "Metal3", output_x - 145, -630, east, -390)
    else:
        level = LEVELS[2]
        box(cell, "Via2", output_x - 95, level - 95, output_x + 95, level + 95)
        box(cell, "Metal3", 0, level - 100, output_x + 145, level + 100)
    return cell, east


def draw_wl_driver():
    unit, east = draw_gate("wl_driver_unit", WL_DRIVER, [("Mn3", "Mp3"), ("Mn2", "Mp2"), ("Mn1", "Mp1")],
                           ("Mdn", "Mdp"), edge=True)
    cell = layout.create_cell("wl_driver")
    cell.insert(pya.CellInstArray(unit.cell_index(), pya.Trans()))
    for text, level in zip(("WLEN", "PB", "PA"), LEVELS):
        label(cell, "Metal3", text, 150, level)
    label(cell, "Metal3", "WL", east - 150, -510)
    label(cell, "Metal1", "VDD", TIE_X, TOP)
    label(cell, "Metal1", "VSS", TIE_X, BOTTOM)
    return cell, unit, east


def row_trans(row, x, flip=False):
    # the array's row mirroring; flip also mirrors the gate about its west edge
    if row % 2 == 0:
        return pya.Trans(pya.Trans.M90 if flip else pya.Trans.R0, x, row * PITCH_Y)
    return pya.Trans(pya.Trans.R180 if flip else pya.Trans.M0, x, row * PITCH_Y + TOP + BOTTOM)


def draw_row_decoder(driver, driver_east, rows=16):
    cell = layout.create_cell("row_decoder")
    inverter, _ = draw_gate("address_inverter", ADDRESS_INVERTER, [], ("Mn", "Mp"))
    and2, _ = draw_gate("predecode_and2", PREDECODE, [("Mn2", "Mp2"), ("Mn1", "Mp1")], ("Mon", "Mop"))

    # lines from west to east, ordered so that the jumpers of the two gates of a predecoder row never
    # cross: the west gate's line on each level lies west of the east gate's
    lines = ["A1", "A3", "a1_b", "a3_b", "A0", "A2", "a0_b", "a2_b",
             "pl1", "pl3", "pl0", "pl2", "ph1", "ph3", "ph0", "ph2", "WLEN"]
    pitch, margin = 600, 500
    east_x = -HALF_X - driver_east
    west_x = east_x - 2 * margin - pitch * (len(lines) - 1)
    line_x = {name: west_x + margin + pitch * index for index, name in enumerate(lines)}
    taps = {name: [] for name in lines}

    def jumper(row, level, name, from_x):
        y = row_y(row, level)
        x = line_x[name]
        box(cell, "Metal3", min(x - 145, from_x), y - 100, max(x + 145, from_x), y + 100)
        box(cell, "Via2", x - 95, y - 95, x + 95, y + 95)
        taps[name].append(y)

    # drivers, row = 4 * high + low
    for row in range(rows):
        cell.insert(pya.CellInstArray(driver.cell_index(), row_trans(row, east_x)))
        for level, name in zip(LEVELS, ("WLEN", f"ph{row // 4}", f"pl{row % 4}")):
            jumper(row, level, name, east_x + 200)
        label(cell, "Metal3", f"WL{row}", -HALF_X - 150, row_y(row, -510))

    # predecoder rows below row 0: the east gate at the drivers' west edge, the west gate mirrored
    # against the lines; inputs by level, then the output
    predecoders = [
        (-6, inverter, [["A0"], "a0_b"], [["A1"], "a1_b"]),
        (-5, inverter, [["A2"], "a2_b"], [["A3"], "a3_b"]),
        (-4, and2, [["a1_b", "a0_b"], "pl0"], [["a1_b", "A0"], "pl1"]),
        (-3, and2, [["A1", "a0_b"], "pl2"], [["A1", "A0"], "pl3"]),
        (-2, and2, [["a3_b", "a2_b"], "ph0"], [["a3_b", "A2"], "ph1"]),
        (-1, and2, [["A3", "a2_b"], "ph2"], [["A3", "A2"], "ph3"]),
    ]
    for row, gate, east_gate, west_gate in predecoders:
        cell.insert(pya.CellInstArray(gate.cell_index(), row_trans(row, east_x)))
        cell.insert(pya.CellInstArray(gate.cell_index(), row_trans(row, west_x, flip=True)))
        for (inputs, output), edge in ((east_gate, east_x + 200), (west_gate, west_x - 200)):
            for level, name in zip(LEVELS, inputs):
                jumper(row, level, name, edge)
            jumper(row, LEVELS[2], output, edge)
        for edge in (BOTTOM, TOP):
            y = row_y(row, edge)
            box(cell, "Metal1", west_x - 200, y - 150, east_x + 200, y + 150)

    # lines on Metal2, the ports down to the south edge
    south = row_y(-6, BOTTOM) - 150
    ports = ("A0", "A1", "A2", "A3", "WLEN")
    for name, ys in taps.items():
        x = line_x[name]
        box(cell, "Metal2", x - 100, south if name in ports else min(ys) - 300, x + 100, max(ys) + 300)
        if name in ports:
            label(cell, "Metal2", name, x, south + 150)
    label(cell, "Metal1", "VDD", east_x + TIE_X, TOP)
    label(cell, "Metal1", "VSS", east_x + TIE_X, BOTTOM)
    return cell


# column strip under the array: a cell's top edge is y = 0 and its column centre x = 0, with BL and
# BLB on Metal2 at the array's x
def bitline_pair(cell, y1, y2):
    for x in (-1335, 1335):
        box(cell, "Metal2", x - 100, y1, x + 100, y2)


def draw_precharge_write(height=10300):
    cell = layout.create_cell("precharge_write")
    rail(cell, 0, True)
    rail(cell, -6100, True, (1000,))
    rail(cell, -height, True)
    bitline_pair(cell, -height, 0)

    # the top rail joins the middle one on Metal2, clear of the bitlines and the PCH_B vias; the via sits
    # low on the rail, since the word-line straps of the array's bottom row lie 0.23 um above the edge
    cut(cell, 1, -925, -150)
    box(cell, "Metal2", -1025, -6245, -825, -5)
    cut(cell, 1, -925, -6100)

    # precharge pair and equaliser in one well, tapped from the supply rail below them
    box(cell, "NWell", -HALF_X, -4800, HALF_X, -460)
    rail(cell, -4400, False)
    mos(cell, "pmos", 2000, 130, 2, pya.Trans(-660, -1900))
    mos(cell, "pmos", 600, 130, 1, pya.Trans(-405, -3100))
    cut(cell, 1, 0, -1400)
    box(cell, "Metal2", -100, -4545, 100, -1255)
    cut(cell, 1, 0, -4400)
    for side in (-1, 1):
        # precharge devices and equaliser out to the bitline on Metal1
        box(cell, "Metal1", min(side * 1480, side * 430), -1560, max(side * 1480, side * 430), -1240)
        cut(cell, 1, side * 1335, -1400)
        box(cell, "Metal1", min(side * 1480, side * 175), -2960, max(side * 1480, side * 175), -2640)
        cut(cell, 1, side * 1335, -2800)


    # the three precharge gates joined in poly, one contact under the supply strap
    box(cell, "GatPoly", -320, -2275, 320, -2050)
    box(cell, "GatPoly", -150, -2350, 150, -2050)
    box(cell, "Cont", -80, -2280, 80, -2120)
    box(cell, "Metal1", -145, -2305, 1045, -2095)
    cut(cell, 1, 900, -2200)
    pad(cell, "Metal2", 900, -2100, 100, 360)
    cut(cell, 2, 900, -2200)
    box(cell, "Metal3", -HALF_X, -2350, HALF_X, -2050)

    # data inverter, PMOS over NMOS on one gate column, d_b on Metal2 across the rail
    mos(cell, "pmos", 450, 130, 1, pya.Trans(-1110, -3800))
    mos(cell, "nmos", 300, 130, 1, pya.Trans(-1110, -5410))
    box(cell, "GatPoly", -770, -6725, -640, -3980)
    box(cell, "Metal1", -1040, -4400, -880, -3800)
    box(cell, "Metal1", -1040, -6100, -880, -5410)
    cut(cell, 1, -450, -3575)
    cut(cell, 1, -450, -5260)

    # D from Metal4 onto the joined gates of the inverter and the BLB pull-down
    box(cell, "GatPoly", -770, -6725, 750, -6575)
    poly_contact(cell, 750, -6650)
    cut(cell, 1, 750, -6650)
    for level, name in ((2, "Metal2"), (3, "Metal3")):
        pad(cell, name, 750, -6650, 100, 360)
        cut(cell, level, 750, -6650)
    pad(cell, "Metal4", 750, -6650, 100, 360)

    # write pull-downs, BL side and BLB side mirrored: bitline, WDEN, middle node, data, ground
    stack_top = -7450
    for side in (-1, 1):
        trans = pya.Trans(-1485, stack_top - 2000) if side < 0 else pya.Trans(pya.Trans.M90, 1485, stack_top - 2000)
        mos(cell, "nmos", 4000, 130, 2, trans)
        for y in (stack_top - 600, stack_top - 1400):
            box(cell, "Metal1", side * 1335 - 105, y - 145, side * 1335 + 105, y + 145)
            box(cell, "Via1", side * 1335 - 95, y - 95, side * 1335 + 95, y + 95)
        box(cell, "Metal1", side * 315 - 80, -height, side * 315 + 80, stack_top - 2000)

        # WDEN contact under each stack, up to the Metal3 line
        x = side * 1080
        poly_contact(cell, x, stack_top - 2300)
        box(cell, "GatPoly", x - 65, stack_top - 2300, x + 65, stack_top - 2000)
        box(cell, "Metal1", min(side * 1210, side * 780), stack_top - 2420, max(side * 1210, side * 780), stack_top - 2180)
        box(cell, "Via1", side * 925 - 95, stack_top - 2395, side * 925 + 95, stack_top - 2205)
        pad(cell, "Metal2", side * 925, stack_top - 2300, 100, 360)
        cut(cell, 2, side * 925, stack_top - 2300)
    box(cell, "Metal3", -HALF_X, stack_top - 2450, HALF_X, stack_top - 2150)

    # the BLB side's ground column reaches up to the middle rail
    box(cell, "Metal1", 235, stack_top, 395, -6100)

    # BLB pull-down gate up to the D poly, BL pull-down gate contacted for d_b
    box(cell, "GatPoly", 505, stack_top + 180, 635, -6575)
    poly_contact(cell, -450, stack_top + 350)
    box(cell, "GatPoly", -635, stack_top + 200, -450, stack_top + 350)
    box(cell, "GatPoly", -635, stack_top + 180, -505, stack_top + 350)
    cut(cell, 1, -450, stack_top + 350)
    box(cell, "Metal2", -550, stack_top + 205, -350, -3430)

    label(cell, "Metal2", "BL", -1335, -500)
    label(cell, "Metal2", "BLB", 1335, -500)
    label(cell, "Metal3", "PCH_B", -HALF_X + 200, -2200)
    label(cell, "Metal3", "WDEN", -HALF_X + 200, stack_top - 2300)
    label(cell, "Metal4", "D", 750, -6650)
    label(cell, "Metal1", "VDD", 0, -4400)
    label(cell, "Metal1", "VSS", 0, 0)
    return cell, {"PCH_B": -2200, "WDEN": stack_top - 2300, "D": (750, -6650), "VDD": -4400, "height": height}


def rotated(cell, kind, width, length, fingers, x, y):
    # fingers run east-west, stacked downwards from y, the diffusion from x to x + width / fingers
    mos(cell, kind, width, length, fingers, pya.Trans(pya.Trans.R270, x, y))


def bar_y(top, length, k):
    # centre of source or drain row k (from 0) of a rotated device whose diffusion starts at top
    return top - 150 - k * (length + 380)


def finger_y(top, length, k):
    # centre of gate k (from 1) of the same device
    return top - 340 - (k - 1) * (length + 380) - length // 2


def draw_sense_amp():
    cell = layout.create_cell("sense_amp")
    rail(cell, 0, True)

    # input pair with a dummy at each end: tail, BL, BL, BLB, BLB, BLB, BLB, BL, BL, with the x_t rows
    # between the BL fingers and the x_b rows between the BLB ones, each x row tapped on both sides
    pair_top = -450
    rotated(cell, "nmos", 19500, 150, 10, -975, pair_top)
    rows = {0: "tail", 1: "tail", 2: "x_t", 3: "tail", 4: "x_b", 5: "tail", 6: "x_b", 7: "tail", 8: "x_t",
            9: "tail", 10: "tail"}
    taps = {"tail": (0,), "x_t": (-420, 840), "x_b": (-840, 420)}
    for k, net in rows.items():
        for x in taps[net]:
            cut(cell, 1, x, bar_y(pair_top, 150, k))

    # BL gates joined in poly on the west side, BLB gates on the east side
    for first, side in ((2, -1), (4, 1), (6, 1), (8, -1)):
        y_mid = bar_y(pair_top, 150, first)
        top = finger_y(pair_top, 150, first) + 75
        bottom = finger_y(pair_top, 150, first + 1) - 75
        box(cell, "GatPoly", min(side * 1425, side * 1125), bottom, max(side * 1425, side * 1125), top)
        box(cell, "Cont", side * 1275 - 80, y_mid - 80, side * 1275 + 80, y_mid + 80)
        box(cell, "Metal1", min(side * 1480, side * 1190), y_mid - 160, max(side * 1480, side * 1190), y_mid + 160)
        box(cell, "Via1", side * 1335 - 95, y_mid - 95, side * 1335 + 95, y_mid + 95)
    lowest = bar_y(pair_top, 150, 8) - 300
    for x in (-1335, 1335):
        box(cell, "Metal2", x - 100, lowest, x + 100, 0)

    # dummies tied to the tail rows on either side of them
    for k, side in ((1, 1), (10, -1)):
        y = finger_y(pair_top, 150, k)
        outer, inner = bar_y(pair_top, 150, k - 1), bar_y(pair_top, 150, k)
        poly_contact(cell, side * 1275, y)
        box(cell, "Metal1", min(side * 1145, side * 1405), min(outer, inner) - 80, max(side * 1145, side * 1405),
            max(outer, inner) + 80)
        for row in (outer, inner):
            box(cell, "Metal1", min(side * 975, side * 1145), row - 80, max(side * 975, side * 1145), row + 80)
    pair_bottom = pair_top - 5600

    # tail device between two ground rails, its gates joined in poly on both sides and taken to Metal3
    tail_top = pair_bottom - 210
    tail_row = bar_y(tail_top, 130, 1)
    tail_bottom = tail_top - 1320
    rotated(cell, "nmos", 3000, 130, 2, -750, tail_top)
    rail(cell, bar_y(tail_top, 130, 0), True, ())
    rail(cell, bar_y(tail_top, 130, 2), True, ())
    cut(cell, 1, 0, tail_row)
    box(cell, "Metal2", -100, tail_row - 145, 100, bar_y(pair_top, 150, 0) + 145)
    for side in (-1, 1):
        top = finger_y(tail_top, 130, 1) + 65
        bottom = finger_y(tail_top, 130, 2) - 65
        box(cell, "GatPoly", min(side * 930, side * 1230), bottom, max(side * 930, side * 1230), top)
        box(cell, "Cont", side * 1080 - 80, tail_row - 80, side * 1080 + 80, tail_row + 80)
        box(cell, "Metal1", min(side * 950, side * 1395), tail_row - 160, max(side * 950, side * 1395), tail_row + 160)
        box(cell, "Via1", side * 1250 - 95, tail_row - 95, side * 1250 + 95, tail_row + 95)
        box(cell, "Metal2", side * 1250 - 100, tail_row - 570, side * 1250 + 100, tail_row + 150)
        box(cell, "Via2", side * 1250 - 95, tail_row - 95, side * 1250 + 95, tail_row + 95)

    # x lines from the pair, stepped out to the lanes of the half cells under the tail
    step_e = tail_bottom - 370
    step_a = step_e - 450
    for side in (-1, 1):
        outer, inner = side * 840, side * 420
        lane_e, lane_a = side * 1335, side * 925
        box(cell, "Metal2", outer - 100, step_e - 100, outer + 100, bar_y(pair_top, 150, 2) + 145)
        box(cell, "Metal2", inner - 100, step_a - 100, inner + 100, bar_y(pair_top, 150, 2) + 145)
        box(cell, "Metal2", min(outer, lane_e) - 100, step_e - 100, max(outer, lane_e) + 100, step_e + 100)
        box(cell, "Metal2", min(inner, lane_a) - 100, step_a - 100, max(inner, lane_a) + 100, step_a + 100)

    # x resets in a well of their own under the tail, SAE joined in poly at the centre
    reset_top = tail_bottom - 1220
    sae_a = reset_top + 225
    rail_a = reset_top - 1200
    box(cell, "NWell", -HALF_X, rail_a - 400, HALF_X, tail_bottom - 310)
    rail(cell, rail_a, False)
    box(cell, "pSD", -100, reset_top - 900, 100, reset_top + 300)
    box(cell, "GatPoly", -735, sae_a - 75, 735, sae_a + 75)
    poly_contact(cell, 0, sae_a)
    cut(cell, 1, 0, sae_a)
    pad(cell, "Metal2", 0, sae_a, 100, 360)
    cut(cell, 2, 0, sae_a)
    box(cell, "Metal3", -HALF_X, sae_a - 150, HALF_X, sae_a + 150)

    # integrating capacitors, x_t gates joined on the west lane A and x_b gates on the east one
    cap_top = rail_a - 750
    rotated(cell, "nmos", 8000, 500, 4, -1000, cap_top)
    rail_cap = cap_top - 3820 - 420
    for k in range(5):
        cut(cell, 1, 0, bar_y(cap_top, 500, k))
    box(cell, "Metal2", -100, rail_cap - 145, 100, bar_y(cap_top, 500, 0) + 145)
    for k, side in ((1, -1), (2, 1), (3, 1), (4, -1)):
        y = finger_y(cap_top, 500, k)
        box(cell, "GatPoly", min(side * 1370, side * 1000), y - 150, max(side * 1370, side * 1000), y + 150)
        box(cell, "Cont", side * 1220 - 80, y - 80, side * 1220 + 80, y + 80)
        box(cell, "Metal1", min(side * 1350, side * 780), y - 160, max(side * 1350, side * 780), y + 160)
        box(cell, "Via1", side * 925 - 95, y - 95, side * 925 + 95, y + 95)
    rail(cell, rail_cap, True)

    # the core's halves, the east one the mirror image of the west one with t and b exchanged
    upper = rail_cap - 410
    half, levels = draw_sense_amp_half(reset_top, step_e, step_a, upper)
    cell.insert(pya.CellInstArray(half.cell_index(), pya.Trans()))
    cell.insert(pya.CellInstArray(half.cell_index(), pya.Trans(pya.Trans.M90, 0, 0)))
    sae_b, rail_b, step, rail_c, top_p, rail_d, top_n = levels
    box(cell, "NWell", -HALF_X, rail_b - 400, HALF_X, sae_b + 10)
    rail(cell, rail_b, False)
    poly_contact(cell, 0, sae_b)
    cut(cell, 1, 0, sae_b)
    pad(cell, "Metal2", 0, sae_b, 100, 360)
    cut(cell, 2, 0, sae_b)
    box(cell, "Metal3", -HALF_X, sae_b - 150, HALF_X, sae_b + 150)

    # SAE from the tail gates down past the core to the second line, on both sides
    for side in (-1, 1):
        box(cell, "Metal3", side * 1250 - 100, sae_b - 150, side * 1250 + 100, tail_row + 145)

    # out_t and out_b joined across the halves by two twists, the second the mirror image of the first
    for side, (upper, lower) in zip((1, -1), twists(step)):
        draw_twist(cell, side, upper, lower)

    # supply and well of the two inverters
    box(cell, "NWell", -HALF_X, top_p - 760, HALF_X, rail_c + 400)
    rail(cell, rail_c, False)
    rail(cell, rail_d, True)
    supply, bottom = draw_latch(cell, top_n - 150, rail_d)

    # supply straps on Metal4: ground on the axis, the supply mirrored on both sides, so that neither
    # loads one half more than the other
    tail_rails = (bar_y(tail_top, 130, 0), bar_y(tail_top, 130, 2))
    ground = [(0, 0, "low"), (-1300, tail_rails[0], "up"), (1300, tail_rails[0], "up"), (0, tail_rails[1], "down"),
              (0, rail_cap, None), (0, rail_d, "square"), (-410, bottom, "up")]
    power = [(460, rail_a, "tall"), (925, rail_b, None), (460, rail_c, "down"), (410, supply, None)]
    for x, y, shape in ground + [(side * x, y, shape) for side in (-1, 1) for x, y, shape in power]:
        box(cell, "Via1", x - 95, y - 95, x + 95, y + 95)
        for name in ("Metal2", "Metal3"):
            if shape == "square" or (shape == "low" and name == "Metal2"):
                pad(cell, name, x, y)
            elif shape == "low":
                # clear of the WDEN line of precharge_write above the top rail
                box(cell, name, x - 200, y - 300, x + 200, y + 100)
            elif shape == "up":
                box(cell, name, x - 100, y - 145, x + 100, y + 575)
            elif shape == "down":
                box(cell, name, x - 100, y - 575, x + 100, y + 145)
            else:
                pad(cell, name, x, y, 100, 360)
        box(cell, "Via2", x - 95, y - 95, x + 95, y + 95)
        box(cell, "Via3", x - 95, y - 95, x + 95, y + 95)
    box(cell, "Metal4", -100, bottom - 145, 100, 200)
    box(cell, "Metal4", -1400, tail_rails[0] - 150, 1400, tail_rails[0] + 150)
    box(cell, "Metal4", -510, bottom - 150, 0, bottom + 150)
    for side in (-1, 1):
        for (x1, y1), (x2, y2) in zip([(x, y) for x, y, _ in power], [(x, y) for x, y, _ in power][1:]):
            box(cell, "Metal4", min(side * x1, side * x2) - 100, y2 - 150, max(side * x1, side * x2) + 100, y2 + 150)
            box(cell, "Metal4", side * x1 - 100, y2 - 150, side * x1 + 100, y1 + 150)

    label(cell, "Metal2", "BL", -1335, -200)
    label(cell, "Metal2", "BLB", 1335, -200)
    label(cell, "Metal3", "SAE", -HALF_X + 200, sae_a)
    label(cell, "Metal3", "Q", 0, bottom - 50)
    label(cell, "Metal1", "VDD", 0, rail_a)
    label(cell, "Metal1", "VSS", 0, 0)
    return cell, {"SAE": sae_a, "VDD": rail_a, "bottom": bottom}


def twists(step):
    # levels of the two twists of out_t and out_b under the core's PMOS
    upper = step - 700
    return (upper, upper - 800), (upper - 1600, upper - 2400)


def draw_twist(cell, side, upper, lower):
    # with side 1, out_t runs on Metal3 from lane A of the west half at the upper level, down the axis,
    # to lane E of the east half at the lower level, and out_b crosses under it on Metal2 from lane A of
    # the east half to lane E of the west half. Side -1 is the mirror image, with the roles exchanged,
    # so that each net takes the crossing once.
    def span(name, a, b, y1, y2):
        box(cell, name, min(side * a, side * b), y1, max(side * a, side * b), y2)

    span("Metal3", -1070, 100, upper - 100, upper + 100)
    span("Metal3", -100, 100, lower - 100, upper + 100)
    span("Metal3", -100, 1480, lower - 100, lower + 100)
    span("Metal3", 310, 1070, upper - 100, upper + 100)
    span("Metal3", -1480, -310, lower - 100, lower + 100)
    span("Metal2", 355, 555, lower - 100, upper + 145)
    span("Metal2", -605, 555, lower - 100, lower + 100)
    for a, y in ((-925, upper), (1335, lower), (925, upper), (-1335, lower), (455, upper), (-455, lower)):
        box(cell, "Via2", side * a - 95, y - 95, side * a + 95, y + 95)


def draw_latch(cell, set_y, top):
    # SR latch and Q driver under the inverters, rotated devices centred on the column; Metal2 tracks:
    # hold_b -1335, set_t -925, VSS -410, one line at the centre that changes net, VDD +410, set_b +925,
    # hold +1335; gates end in pads under their track, and each supply row has a stub to its track
    tracks = {"hold_b": -1335, "set_t": -925, "VSS": -410, "VDD": 410, "set_b": 925, "hold": 1335}
    # kind, total width, length, fingers, rows (supply, centre or track names), gates (track names)
    devices = [("pmos", 1400, 130, 2, ("VDD", "Q", "VDD"), ("hold_b", "hold_b")),
               ("pmos", 1200, 130, 2, ("VDD", "rt_p", "VDD"), ("set_b", "set_b")),
               ("pmos", 600, 130, 1, ("rt_p", "hold"), ("hold_b",)),
               ("pmos", 2400, 130, 2, ("VDD", None, "hold_b"), ("set_t", "hold")),
               ("nmos", 600, 130, 2, ("VSS", "hold_b", "VSS"), ("set_t", "hold")),
               ("nmos", 600, 130, 2, ("VSS", "hold", "VSS"), ("set_b", "hold_b")),
               ("nmos", 1000, 130, 2, ("VSS", "Q", "VSS"), ("hold_b", "hold_b"))]
    vias = {net: [] for net in tracks}
    centre = {}

    # set_t and set_b step out from the inverters to their tracks
    for side in (-1, 1):
        box(cell, "Metal2", min(side * 415, side * 1025), set_y - 600, max(side * 415, side * 1025), set_y - 400)
        box(cell, "Metal2", min(side * 615, side * 415), set_y - 600, max(side * 615, side * 415), set_y + 145)
    vias["set_t"].append(set_y - 500)
    vias["set_b"].append(set_y - 500)

    # well and supply of the PMOS rows
    supply = top - 900
    rail(cell, supply, False)
    cut(cell, 1, tracks["VDD"], supply)
    vias["VDD"].append(supply)

    y = supply - 600
    for index, (kind, width, length, fingers, rows, gates) in enumerate(devices):
        if kind == "nmos" and devices[index - 1][0] == "pmos":
            well_bottom = y + 700 - 310
            y -= 700
        finger = width // fingers
        rotated(cell, kind, width, length, fingers, -finger // 2, y)
        for k, net in enumerate(rows):
            row = bar_y(y, length, k)
            if net in ("VDD", "VSS"):
                box(cell, "Metal1", -600, row - 150, 600, row + 150)
                cut(cell, 1, tracks[net], row)
                vias[net].append(row)
            elif net in ("hold_b", "hold") and k == len(rows) - 1 and gates[-1] != net:
                # an end row whose neighbouring gate has its pad on the other side reaches its track
                side = -1 if tracks[net] < 0 else 1
                box(cell, "Metal1", min(side * finger // 2, side * 1480), row - 80,
                    max(side * finger // 2, side * 1480), row + 80)
                cut(cell, 1, tracks[net], row)
                vias[net].append(row)
                if net == "hold_b":
                    cut(cell, 1, 0, row)
                    centre.setdefault(net, []).append(row)
            elif net is not None:
                cut(cell, 1, 0, row)
                centre.setdefault(net, []).append(row)
        for k, net in enumerate(gates):
            g = finger_y(y, length, k + 1)
            x = tracks[net]
            side = -1 if x < 0 else 1
            edge = side * (finger // 2 + 180)
            box(cell, "GatPoly", min(edge, x + side * 150), g - length // 2, max(edge, x + side * 150), g + length // 2)
            poly_contact(cell, x, g)
            box(cell, "Metal1", x - 145, g - 160, x + 145, g + 160)
            box(cell, "Via1", x - 95, g - 95, x + 95, g + 95)
            vias[net].append(g)
        y -= 300 + fingers * (length + 380) + 700
        if index == 4:
            # room for hold to step from the centre line over to its track
            hold_step = y + 250
            y -= 700
    bottom = y + 700 - 450
    box(cell, "NWell", -HALF_X, well_bottom, HALF_X, supply + 400)

    # centre line pieces, hold stepping over to its track, Q down to the south edge on Metal3
    cut(cell, 1, 0, hold_step)
    box(cell, "Metal1", -145, hold_step - 160, 1480, hold_step + 160)
    box(cell, "Via1", 1240, hold_step - 95, 1430, hold_step + 95)
    vias["hold"].append(hold_step)
    centre["hold"].append(hold_step)
    for net, rows in centre.items():
        pieces = [[row - 215, row + 215] for row in rows] if net == "Q" else [rows]
        for piece in pieces:
            box(cell, "Metal2", -100, min(piece) - 145, 100, max(piece) + 145)
    for row in centre["Q"]:
        box(cell, "Via2", -95, row - 95, 95, row + 95)
    box(cell, "Metal3", -100, bottom - 150, 100, max(centre["Q"]) + 145)

    # tracks over the rows they serve, VSS down to the south rail
    rail(cell, bottom, True)
    cut(cell, 1, tracks["VSS"], bottom)
    vias["VSS"].append(bottom)
    for net, rows in vias.items():
        box(cell, "Metal2", tracks[net] - 100, min(rows) - 145, tracks[net] + 100, max(rows) + 145)
    return supply, bottom


def draw_sense_amp_half(reset_top, step_e, step_a, upper):
    # the west half of the latch core: lane E at x = -1335, lane A at -925, lane B at -515
    cell = layout.create_cell("sense_amp_half")

    # x_t reset: x_t on lane A, supply inner
    mos(cell, "pmos", 600, 130, 1, pya.Trans(-1075, reset_top - 600))
    cut(cell, 1, -925, reset_top - 300, True)
    box(cell, "Metal1", -495, reset_top - 1200, -335, reset_top - 600)

    # cross-coupled NMOS, two pieces in the west half: out_t, out_b, x_t, out_b, out_t on top, and
    # out_b, out_t, x_b, out_t, out_b under it; the east half holds the same with t and b exchanged
    contact_upper = upper - 1950
    lower = contact_upper - 350
    contact_lower = lower - 1850
    for top in (upper, lower):
        rotated(cell, "nmos", 1500, 250, 2, -1160, top)
    for k in (0, 2):
        cut(cell, 1, -515, bar_y(upper, 250, k), True)
        y = bar_y(lower, 250, k)
        box(cell, "Metal1", -1480, y - 160, -1160, y + 160)
        box(cell, "Via1", -1430, y - 95, -1240, y + 95)
    cut(cell, 1, -925, bar_y(upper, 250, 1), True)
    cut(cell, 1, -925, bar_y(lower, 250, 1), True)

    # x_t on lane A down to the upper piece; x_b on lane E steps to lane A between the pieces, where
    # out_b takes over lane E
    box(cell, "Metal2", -1025, bar_y(upper, 250, 1) - 145, -825, step_a + 100)
    box(cell, "Metal2", -1435, upper - 1395, -1235, step_e + 100)
    box(cell, "Metal2", -1435, upper - 1395, -825, upper - 1195)
    box(cell, "Metal2", -1025, bar_y(lower, 250, 1) - 145, -825, upper - 1195)

    # gates: the upper piece's to out_b on lane E, the lower piece's to out_t on lane B
    for top, y, x_via in ((upper, contact_upper, -1335), (lower, contact_lower, -515)):
        box(cell, "GatPoly", -335, y, -90, finger_y(top, 250, 1) + 125)
        box(cell, "GatPoly", -395, y - 150, -95, y + 150)
        box(cell, "Cont", -325, y - 80, -165, y + 80)
        box(cell, "Metal1", min(x_via - 145, -375), y - 160, -115, y + 160)
        box(cell, "Via1", x_via - 95, y - 95, x_via + 95, y + 95)

    # PMOS of the latch core: out_t reset, then the cross-coupled pair's two pieces, supply on lane A
    sae_b = contact_lower - 550
    top_1 = sae_b - 300
    top_2 = top_1 - 1510
    top_3 = top_2 - 950
    rail_b = top_3 - 1250
    mos(cell, "pmos", 600, 130, 1, pya.Trans(-1175, top_1 - 600))
    mos(cell, "pmos", 400, 200, 1, pya.Trans(-1245, top_2 - 400))
    mos(cell, "pmos", 400, 200, 1, pya.Trans(-1485, top_3 - 400))
    box(cell, "GatPoly", -835, sae_b - 150, 0, sae_b)
    # vias of two nets side by side stay more than 0.22 um apart, since Magic merges cuts at that
    # spacing into one contact
    cut(cell, 1, -925, top_1 - 90, True)
    cut(cell, 1, -515, top_1 - 510, True)
    cut(cell, 1, -515, top_2 - 200, True)
    cut(cell, 1, -1335, top_3 - 200, True)
    box(cell, "Metal1", -1030, top_3, -820, top_2 - 400)
    box(cell, "Metal1", -1175, top_2 - 560, -820, top_2 - 400)
    box(cell, "Metal1", -1030, top_3, -675, top_3 + 160)
    box(cell, "Via1", -1020, top_2 - 770, -830, top_2 - 580)
    for x, y in ((-515, top_2 - 200), (-1335, top_3 - 200)):
        box(cell, "Metal1", x - 105, y - 215, x + 105, y + 215)
    box(cell, "Metal2", -1025, rail_b - 145, -825, top_1 + 55)
    cut(cell, 1, -925, rail_b)

    # the pieces' gates: out_b to lane E above the upper one, out_t to lane B below the lower one
    y = top_2 + 350
    box(cell, "GatPoly", -905, top_2, -705, y)
    poly_contact(cell, -805, y)
    box(cell, "Metal1", -1480, y - 160, -675, y + 160)
    box(cell, "Via1", -1430, y - 95, -1240, y + 95)
    y = top_3 - 750
    box(cell, "GatPoly", -1145, y, -945, top_3 - 400)
    poly_contact(cell, -1045, y)
    box(cell, "Metal1", -1175, y - 160, -370, y + 160)
    box(cell, "Via1", -610, y - 95, -420, y + 95)

    # out spines: lane E down to the lower twist, lane B stepping over to lane A and on to the inverter
    step = rail_b - 700
    twist_a, twist_b = twists(step)
    box(cell, "Metal2", -1435, twist_b[1] - 145, -1235, contact_upper + 145)
    box(cell, "Metal2", -615, step - 100, -415, bar_y(upper, 250, 0) + 145)
    box(cell, "Metal2", -1025, step - 100, -415, step + 100)
    rail_c = twist_b[1] - 1400
    top_p = rail_c - 550
    gate = top_p - 800
    top_n = top_p - 1150
    rail_d = top_n - 700
    box(cell, "Metal2", -1025, gate - 100, -825, step + 100)

    # out_t inverter to set_t, its gate taken to lane B by a poly step under the PMOS
    mos(cell, "pmos", 450, 130, 1, pya.Trans(-1175, top_p - 450))
    mos(cell, "nmos", 300, 130, 1, pya.Trans(-1175, top_n - 300))
    box(cell, "Metal1", -1105, top_p, -945, rail_c)
    box(cell, "Metal1", -1105, rail_d, -945, top_n - 300)
    box(cell, "Metal1", -595, top_n, -435, top_p - 450)
    box(cell, "GatPoly", -835, gate, -705, top_p - 450)
    box(cell, "GatPoly", -835, top_n, -705, gate)
    box(cell, "GatPoly", -1175, gate - 150, -705, gate + 150)
    poly_contact(cell, -1025, gate)
    cut(cell, 1, -1025, gate)
    box(cell, "Metal2", -1125, gate - 145, -825, gate + 145)
    cut(cell, 1, -515, top_n - 150, True)
    return cell, (sae_b, rail_b, step, rail_c, top_p, rail_d, top_n)


def draw_column_periphery(write, sense, columns=16):
    # precharge_write over sense_amp in every column, stepped and mirrored as the array, with the top
    # edge at the array's bottom edge
    cell = layout.create_cell("column_periphery")
    (write_cell, write_pins), (sense_cell, sense_pins) = write, sense
    top_sense = BOTTOM - write_pins["height"]
    south = top_sense + sense_pins["bottom"]
    for column in range(columns):
        x = column * PITCH_X
        side = -1 if column % 2 else 1
        for part, y in ((write_cell, BOTTOM), (sense_cell, top_sense)):
            trans = pya.Trans(pya.Trans.M90 if column % 2 else pya.Trans.R0, x, y)
            cell.insert(pya.CellInstArray(part.cell_index(), trans))

        # D from its pad in precharge_write to the south edge on Metal5, over the ground strap on the axis
        d_x, d_y = x + side * write_pins["D"][0], BOTTOM + write_pins["D"][1]
        box(cell, "Via4", d_x - 95, d_y - 95, d_x + 95, d_y + 95)
        box(cell, "Metal5", min(x - 100, d_x - 145), d_y - 100, max(x + 100, d_x + 145), d_y + 100)
        box(cell, "Metal5", x - 100, south - 150, x + 100, d_y + 100)
        label(cell, "Metal5", f"D{column}", x, south - 50)
        label(cell, "Metal3", f"Q{column}", x, south - 50)
        label(cell, "Metal2", f"BL{column}", bitline_x(column, False), BOTTOM - 500)
        label(cell, "Metal2", f"BLB{column}", bitline_x(column, True), BOTTOM - 500)

    # the supply of the precharge devices joins that of the sense amplifiers at the west end
    west = -HALF_X
    upper, lower = BOTTOM + write_pins["VDD"], top_sense + sense_pins["VDD"]
    for y in (upper, lower):
        box(cell, "Metal1", west - 450, y - 150, west, y + 150)
        box(cell, "Via1", west - 305, y - 95, west - 115, y + 95)
    box(cell, "Metal2", west - 310, lower - 145, west - 110, upper + 145)

    label(cell, "Metal3", "PCH_B", west + 200, BOTTOM + write_pins["PCH_B"])
    label(cell, "Metal3", "WDEN", west + 200, BOTTOM + write_pins["WDEN"])
    label(cell, "Metal3", "SAE", west + 200, top_sense + sense_pins["SAE"])
    label(cell, "Metal1", "VDD", west - 300, upper)
    label(cell, "Metal1", "VSS", 0, BOTTOM)
    return cell


def write(cell, folder):
    path = os.path.join(folder, cell.name + ".gds")
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)


def main():
    folder = globals().get("out", "build/gds")
    os.makedirs(folder, exist_ok=True)
    tile = draw_tile()
    write_cell, sense_cell = draw_precharge_write(), draw_sense_amp()
    strip = draw_column_periphery(write_cell, sense_cell)
    for cell in (draw_bitcell(tile), draw_array(tile), draw_replica(tile), write_cell[0], sense_cell[0], strip):
        write(cell, folder)
    driver, unit, east = draw_wl_driver()
    for cell in (driver, draw_row_decoder(unit, east)):
        write(cell, folder)


main()
