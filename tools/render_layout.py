import os

import pya

# Runs inside klayout -zz; options come as script variables (-rd name=value)
gds = globals().get("gds", "build/layout/tobquad_core.gds")
png = globals().get("png", "doc/plots/tobquad_core_layout.png")
width = int(globals().get("width", "1000"))

view = pya.LayoutView()
view.load_layout(gds, 0)
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Frame the top cell with a small margin
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"render: {png} ({width} x {height})")
