# PNG of a GDS in the kit's layer colours, run as klayout -zz -rd gds=IN -rd png=OUT -r layout/png.py
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
pixels = int(globals().get("width", "1000"))
height = int(pixels * box.height() / box.width())
view.resize(pixels, height)
view.zoom_box(box)
view.save_image(png, pixels, height)
