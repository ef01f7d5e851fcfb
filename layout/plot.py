import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the Vmim cuts would cover the array in dots
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if properties.source.startswith("129/0"):
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image(png, 900, 800)
