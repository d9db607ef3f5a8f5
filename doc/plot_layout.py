# run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/plot_layout.py -rd out=doc/layout.png
import os

import pya

# the drawn blocks as the floorplan places them, in um of the array's own coordinates, then two leaves
# enlarged; the control corner south of the row decoder is still a schematic and is left blank
FLOORPLAN = [
    ("array_16x16", 0.0, 0.0),
    ("row_decoder", 0.0, 0.0),
    ("column_periphery", 0.0, -1.1),
    ("replica_column", 51.88, 0.0),
]
PANELS = [
    ("bitcell", 6.0),
    ("sense_amp", 2.0),
]
GAP = 6.0
TITLE_SIZE = 2.4
TITLE_LAYER = (1000, 0)
WIDTH = 1200
HEIGHT = 760

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
out = globals().get("out", "doc/layout.png")

sheet = pya.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("sheet")
titles = sheet.layer(*TITLE_LAYER)



def block(name):
    source = pya.Layout()
    source.read("build/gds/%s.gds" % name)
    cell = sheet.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def caption(text, x, y):
    shape = pya.TextGenerator.default_generator().text(text, sheet.dbu, TITLE_SIZE)
    shape.move(int(round(x / sheet.dbu)), int(round(y / sheet.dbu)))
    top.shapes(titles).insert(shape)


# the floorplan, then the enlarged leaves to its right, bottoms aligned
left = bottom = right = high = None
for name, dx, dy in FLOORPLAN:
    cell = block(name)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1.0, 0, False, dx, dy)))
    box = cell.dbbox().moved(dx, dy)
    left = box.left if left is None else min(left, box.left)
    bottom = box.bottom if bottom is None else min(bottom, box.bottom)
    right = box.right if right is None else max(right, box.right)
    high = box.top if high is None else max(high, box.top)
caption("welltimed_sram core and strips", left, high + 1.5)

x = right + GAP
for name, scale in PANELS:
    cell = block(name)
    box = cell.dbbox()
    place = pya.DCplxTrans(scale, 0, False, x - box.left * scale, bottom - box.bottom * scale)
    top.insert(pya.DCellInstArray(cell.cell_index(), place))
    caption(name if scale == 1.0 else "%s (x%g)" % (name, scale), x, bottom + box.height() * scale + 1.5)
    x += box.width() * scale + GAP

view = pya.LayoutView()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.show_layout(sheet, False)
view.load_layer_props(lyp)

label = pya.LayerPropertiesNode()
label.source = "%d/%d" % TITLE_LAYER
label.fill_color = 0xffffff
label.frame_color = 0xffffff
label.dither_pattern = 0
view.insert_layer(view.end_layers(), label)

view.max_hier()
view.zoom_fit()
view.save_image(out, WIDTH, HEIGHT)
