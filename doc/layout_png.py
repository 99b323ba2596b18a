# Renders build/gds/core.gds and build/gds/lna.gds into doc/core_layout.png and doc/lna_layout.png (make layout-png)
import os
import pya

for cell, width in (("core", 480), ("lna", 640)):
    view = pya.LayoutView()
    view.load_layout(f"build/gds/{cell}.gds", 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(f"doc/{cell}_layout.png", width, round(width * box.height() / box.width()))
