import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
size = int(sys.argv[3]) if len(sys.argv) > 3 else 1000

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# magic's latch-up marker (areaid.lowTapDensity) covers most of the core
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if (properties.source_layer, properties.source_datatype) == (81, 14):
        properties.visible = False
    # solid fills, because the kit's stipples alias away at this scale
    properties.dither_pattern = 0
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
box = view.box()
height = round(size * box.height() / box.width())
view.save_image_with_options(png, size, height, 0, 0, 0, box, False)
