# ==============================================================================
# ra_core_png.py   Picture of the drawn residue amplifier core
# ==============================================================================
# Run as: klayout -zz -r layout/ra_core_png.py -rd gds=GDS -rd png=PNG

import os

import pya

PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
CAPTION = "ra_core: build/ra_core.gds from layout/ra_core.tcl, picture from make doc/ra_core_layout.png"
HIDDEN = {(189, 4), (14, 0), (7, 0), (28, 0), (52, 0), (128, 0), (111, 0)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(PROPERTIES)

# caption under the core
layout = view.cellview(0).layout()
top = layout.top_cell()
box = top.dbbox()
top.shapes(layout.layer(255, 0)).insert(pya.DText(CAPTION, box.left, box.bottom - 4.0))
view.add_missing_layers()
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2.2")
view.set_config("background-color", "#ffffff")

# implant and marker layers only clutter the picture
for node in view.each_layer():
    info = layout.get_info(node.layer_index())
    if (info.layer, info.datatype) in HIDDEN:
        node.visible = False
    if (info.layer, info.datatype) == (255, 0):
        node.frame_color = node.fill_color = 0x000000

view.max_hier()
view.zoom_box(box.enlarged(2.0, 8.0))
view.save_image(png, 800, 1100)
