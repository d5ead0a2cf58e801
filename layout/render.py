# KLayout batch script behind layout/render.sh: draws every layer of the GDS's top cell, flattened,
# and saves a PNG. Its output is generated.
import pya

view = pya.LayoutView()
view.set_config("drawing-workers", "1")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1100, 800)
