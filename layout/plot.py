import os
import sys

import klayout.db as db
import klayout.lay as lay

SCALE_BAR_UM = 20

gds, png = sys.argv[1], sys.argv[2]
if not os.environ.get("PDK_ROOT"):
    sys.exit("plot: set PDK_ROOT to the folder that holds the IHP SG13G2 kit, whose layer colours the picture uses.")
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

# scale bar below the lower left corner of the cell
box = view.active_cellview().cell.dbbox()
bar = lay.Annotation()
bar.p1 = db.DPoint(box.left, box.bottom - 6)
bar.p2 = db.DPoint(box.left + SCALE_BAR_UM, box.bottom - 6)
bar.style = lay.Annotation.StyleRuler
bar.outline = lay.Annotation.OutlineDiag
bar.fmt = f"{SCALE_BAR_UM} \u00b5m"
view.set_config("ruler-color", "#000000")
view.insert_annotation(bar)

view.zoom_box(box.enlarged(4, 4) + db.DPoint(box.left, box.bottom - 14))
view.save_image(png, 900, 800)
