import os

import pya

WIDTH = 700

properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("no-stipple", "true")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# keep the frame in the cell's own proportions
bounds = view.active_cellview().cell.dbbox()
height = round(WIDTH * bounds.height() / bounds.width())
view.save_image_with_options(png, WIDTH, height, 0, 1, 0, bounds.enlarged(0.2, 0.2), False)
