import os

import klayout.lay as lay

WIDTH = 1600

view = lay.LayoutView()
view.load_layout("build/layout/core.gds", False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width()) + 40
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image_with_options("doc/core_layout.png", WIDTH, height, 0, 0, 0, box.enlarged(2, 2), False)
