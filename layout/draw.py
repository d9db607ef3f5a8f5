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


main()
