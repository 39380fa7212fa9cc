import pya

view = pya.LayoutView()
view.load_layout("build/layout/core.gds", True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options("doc/core_layout.png", 900, 560, 0, 0, 0, pya.DBox(), True)
