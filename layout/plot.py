# Layout picture for the datasheet: reads a GDS, writes a PNG in the kit's layer colours
# (sg13g2.lyp).  The MIM caps' layers (Metal5, MIM, Vmim, TopVia1, TopMetal1) are drawn as outlines
# so that the devices beneath them show.
#   klayout -zz -rd gds=IN.gds -rd png=OUT.png [-rd px=WIDTH] -r layout/plot.py
import os

import pya

OUTLINED = {(67, 0), (36, 0), (129, 0), (125, 0), (126, 0)}   # Metal5, MIM, Vmim, TopVia1, TopMetal1

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
width = int(globals().get("px", "1200"))

view = pya.LayoutView()
index = view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()
for opt, val in [("background-color", "#ffffff"), ("grid-visible", "false"),
                 ("text-visible", "true"), ("default-text-size", "0.6")]:
    view.set_config(opt, val)

it = view.begin_layers()
while not it.at_end():
    node = it.current()
    if (node.source_layer, node.source_datatype) in OUTLINED:
        node.dither_pattern = 1          # hollow
        node.width = 2
    it.next()

bbox = view.cellview(index).cell.dbbox().enlarged(1.0, 1.0)
height = int(width * bbox.height() / bbox.width())
view.zoom_box(bbox)
view.save_image(png, width, height)
