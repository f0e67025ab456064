"""Picture of the drawn halves: klayout -zz -r layout/picture.py -rd gds=IN.gds -rd png=OUT.png"""
import os
import pya

gds = globals().get("gds", "build/layout/tda_halves.gds")
png = globals().get("png", "doc/layout_halves.png")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 420, 1180, 0, 0, 0, pya.DBox(), False)
