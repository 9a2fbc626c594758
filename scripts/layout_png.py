import os
import sys

import pya

# klayout -zz -r passes its own arguments, so the files come from the environment
gds = os.environ.get("LAYOUT_GDS", "build/layout/furca_core.gds")
png = os.environ.get("LAYOUT_PNG", "doc/furca_core_layout.png")
width = int(os.environ.get("LAYOUT_PNG_WIDTH", "520"))
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

if not os.path.isfile(gds):
    sys.exit(f"no layout at {gds}")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# hide the layers that only clutter the picture
hidden = {"areaid", "pwell", "hvtp", "lvtn", "npc", "nsdm", "psdm", "prBoundary", "boundary"}
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    if any(word.lower() in props.name.lower() for word in hidden):
        props.visible = False
        view.set_layer_properties(iterator, props)
    iterator.next()

box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print(f"{png}: {width} x {height}")
