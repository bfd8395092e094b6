# A picture of a cell's layout for its datasheet, with the kit's layer colours.
#   klayout -b -r scripts/layout_png.py -rd gds=<cell.gds> -rd out=<cell.png>
import os
import pya
lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(out, 640, 480)
