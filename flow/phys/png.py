# png.py -- KLayout: picture of the layout.  klayout -zz -rd gds=F -rd png=F -rd lyp=F -r png.py
import pya
lv = pya.LayoutView()
lv.load_layout(gds, True)
if lyp: lv.load_layer_props(lyp)
lv.max_hier()
lv.set_config("background-color", "#ffffff")
lv.zoom_fit()
lv.save_image(png, 700, 2200)
print("PNG_DONE")
