# Picture of the drawn core for doc/layout.png (make plots)
# Run as: klayout -zz -rd gds=build/layout/pa_core.gds -rd png=doc/layout.png -r layout/plot.py
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 850)
