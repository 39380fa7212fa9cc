import os
import pya

view = pya.LayoutView()
view.load_layout("build/layout/core.gds", True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the fill layers and the kit's text markers only clutter the picture
for layer in view.each_layer():
    if layer.source_layer in (63, 51, 52, 128) or layer.source_datatype not in (0,):
        layer.visible = False
view.zoom_fit()
view.save_image_with_options("doc/core_layout.png", 1000, 560, 0, 0, 0, pya.DBox(), False)
