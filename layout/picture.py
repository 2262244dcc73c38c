# klayout -zz -r layout/picture.py, after make core
import pya, os
pdk = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
view = pya.LayoutView()
view.load_layout("build/layout/cdac_side.gds", 0)
view.load_layer_props(pdk)
view.max_hier()
view.zoom_fit()
view.save_image("doc/cdac_side.png", 1200, 700)
