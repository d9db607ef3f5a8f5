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


def write(cell, folder):
    path = os.path.join(folder, cell.name + ".gds")
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)


def main():
    folder = globals().get("out", "build/gds")
    os.makedirs(folder, exist_ok=True)
    tile = draw_tile()
    for cell in (draw_bitcell(tile), draw_array(tile), draw_replica(tile)):
        write(cell, folder)
    driver, unit, east = draw_wl_driver()
    for cell in (driver, draw_row_decoder(unit, east)):
        write(cell, folder)


main()
