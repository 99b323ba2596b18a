# Renders build/gds/core.gds into doc/core_layout.png (run by make layout-png)
import os
import pya

view = pya.LayoutView()
view.load_layout("build/gds/core.gds", 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
view.save_image("doc/core_layout.png", 480, round(480 * box.height() / box.width()))
