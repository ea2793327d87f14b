# Writes doc/erita_ptat_layout.png from build/layout/erita_ptat.gds (klayout -zz -r layout/plot.py).
import sys
import pya

GDS = globals().get("gds") or "build/layout/erita_ptat.gds"
PNG = globals().get("png") or "doc/erita_ptat_layout.png"
LYP = globals().get("lyp") or ""

view = pya.LayoutView()
try:
    view.load_layout(GDS, True)
except RuntimeError as e:
    sys.stderr.write("error: %s\n" % e)
    sys.exit(1)
if LYP:
    view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 900, 740)
print("wrote %s from %s" % (PNG, GDS))
