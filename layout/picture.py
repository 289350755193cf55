# ==============================================================================
# picture.py   Picture of a drawn leaf for the datasheet
# ==============================================================================
# Run as: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG -rd cell=CELL

import os

import pya

PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HIDDEN = {(189, 4), (14, 0), (7, 0), (28, 0), (52, 0), (128, 0), (111, 0)}
WIDTH = 900

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(PROPERTIES)

# caption under the cell, sized to its width
layout = view.cellview(0).layout()
top = layout.top_cell()
box = top.dbbox()
size = box.width() / 45.0
caption = f"{cell}: build/{cell}.gds from layout/{cell}.tcl, picture from make doc/{cell}_layout.png"
top.shapes(layout.layer(255, 0)).insert(pya.DText(caption, box.left, box.bottom - 1.5 * size))
view.add_missing_layers()
view.set_config("text-visible", "true")
view.set_config("default-text-size", f"{size:.2f}")
view.set_config("background-color", "#ffffff")

# implant and marker layers only clutter the picture
for node in view.each_layer():
    info = layout.get_info(node.layer_index())
    if (info.layer, info.datatype) in HIDDEN:
        node.visible = False
    if (info.layer, info.datatype) == (255, 0):
        node.frame_color = node.fill_color = 0x000000

view.max_hier()
frame = box.enlarged(0.05 * box.width(), 0.05 * box.height() + 2.0 * size)
view.zoom_box(frame)
view.save_image(png, WIDTH, int(WIDTH * frame.height() / frame.width()))
