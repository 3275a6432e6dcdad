# plot.py: docs/column_layout.png from the built GDS (make layout-plot).
# The column is 10 um wide and about 450 um tall; it is cut into three slices of equal height,
# shown side by side from left (bottom: latch) to right (top: the capacitors), with the kit's
# layer colours.  Run: klayout -zz -r layout/plot.py -rd gds=build/layout/column.gds -rd png=OUT.png
import os
import pya

gds = globals().get("gds") or "build/layout/column.gds"
png = globals().get("png") or "docs/column_layout.png"
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

src = pya.Layout()
src.read(gds)
top = src.top_cell()
bb = top.dbbox()
nslice, gap = 3, 6.0
h = bb.height() / nslice
sheet = src.create_cell("sheet")
for i in range(nslice):
    box = pya.DBox(bb.left, bb.bottom + i * h, bb.right, bb.bottom + (i + 1) * h)
    ci = src.clip(top.cell_index(), box)
    t = pya.DCplxTrans(1, 0, False, i * (bb.width() + gap), -i * h)
    sheet.insert(pya.DCellInstArray(ci, t))

view = pya.LayoutView()
view.load_layout(gds, True)     # a layout for the layer properties, replaced below
view.active_cellview().layout().assign(src)
view.active_cellview().cell = view.active_cellview().layout().cell("sheet")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 600, 1400)
print(f"wrote {png}")
