"""Render a GDS to a small PNG with KLayout's layout view (run by `make layout-png`):
    klayout -zz -r scripts/layout_png.py -rd gds=build/layout/pudrx_core.gds -rd png=doc/layout.png
Optional: -rd cell=NAME (default: the top cell), -rd width=PIXELS (default 900).
Layers are drawn in the kit's colours where KLayout's sky130 layer properties are found,
on a white background, hierarchy flattened to all levels."""
import os
import pya

args = {k: v for k, v in globals().items() if k in ("gds", "png", "cell", "width")}
gds = args.get("gds")
png = args.get("png")
if not gds or not png:
    raise SystemExit("layout_png.py: give -rd gds=FILE -rd png=FILE")
width = int(args.get("width", "900"))
view = pya.LayoutView()
view.load_layout(gds, 0)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
layout = view.cellview(0).layout()
top = layout.cell(args["cell"]) if "cell" in args else layout.top_cell()
view.select_cell(top.cell_index(), 0)
view.zoom_fit()
box = top.dbbox()
height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
view.save_image(png, width, height)
print(f"layout_png.py: wrote {png} ({width} x {height}) of {top.name}, {box.width():.1f} x {box.height():.1f} um")
