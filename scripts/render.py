# Render a GDS cell to PNG with KLayout:
#   klayout -zz -r render.py -rd gds=X.gds -rd png=X.png [-rd box=x0,y0,x1,y1 (um)]
import pya, os
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
lv = pya.LayoutView()
lv.load_layout(gds, 0)
if os.path.exists(lyp):
    lv.load_layer_props(lyp)
lv.max_hier()
try:
    b = [float(v) for v in box.split(",")]
    lv.zoom_box(pya.DBox(*b))
except NameError:
    lv.zoom_fit()
lv.save_image(png, 1200, 900)
