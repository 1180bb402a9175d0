# Writes doc/zt_preamp_layout.png, the picture of the drawn core in the documents, from the GDS
# that layout/zt_preamp.tcl builds (make build/gds/zt_preamp.gds). Run with KLayout:
#   klayout -zz -rd gds=build/gds/zt_preamp.gds -rd png=doc/zt_preamp_layout.png -r scripts/layout_png.py
# Shown: diffusion, poly, local interconnect and metals 1 to 4 with the MIM layer, in the kit's
# own colours (sky130A.lyp); the rest is hidden so the devices and the routing read.
import os
import pya

gds = gds if "gds" in dir() else "build/gds/zt_preamp.gds"
png = png if "png" in dir() else "doc/zt_preamp_layout.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
shown = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
         (66, 13), (86, 20)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = (lp.source_layer, lp.source_datatype) in shown
    view.set_layer_properties(it, lp)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1200, 1240)
print("layout_png: wrote " + png)
