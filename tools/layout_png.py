# Layout picture for the documents
import os
import pya

gds = os.environ.get("GDS", "build/layout/core.gds")
png = os.environ.get("PNG", "doc/core_layout.png")
width = int(os.environ.get("WIDTH", "900"))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width()) if box.width() > 0 else width
view.save_image(png, width, height)
print(f"layout_png: wrote {png} ({width} x {height})")
