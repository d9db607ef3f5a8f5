# run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/plot_layout.py -rd out=doc/layout.png
import os

import pya

PANELS = [
    ("build/gds/array_16x16.gds", "array_16x16", 1.0),
    ("build/gds/replica_column.gds", "replica_column", 1.0),
    ("build/gds/bitcell.gds", "bitcell", 8.0),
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

# place panels left to right, bottoms aligned
x = 0.0
for path, name, scale in PANELS:
    source = pya.Layout()
    source.read(path)
    block = sheet.create_cell(name)
    block.copy_tree(source.cell(name))
    box = block.dbbox()
    place = pya.DCplxTrans(scale, 0, False, x - box.left * scale, -box.bottom * scale)
    top.insert(pya.DCellInstArray(block.cell_index(), place))

    caption = name if scale == 1.0 else "%s (x%g)" % (name, scale)
    text = pya.TextGenerator.default_generator().text(caption, sheet.dbu, TITLE_SIZE)
    text.move(int(round(x / sheet.dbu)), int(round((box.height() * scale + 1.5) / sheet.dbu)))
    top.shapes(titles).insert(text)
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
