# run as: klayout -zz -r layout/render.py -rd gds=build/layout/ota.gds -rd out=doc/ota_layout.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 420
view.save_image(out, width, int(width * box.height() / box.width()))
