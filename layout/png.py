# Generates doc/ota4_layout.png (the core) and doc/ota4_stage1.png (stage 1's pair and tail
# rows) from build/layout/ota4.gds (make layout).
import os

import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout("build/layout/ota4.gds", True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
layout = view.cellview(0).layout()
top = layout.cell("ota4")
view.cellview(0).cell = top
view.max_hier()


def save(png, box, width):
    view.zoom_box(box)
    view.save_image(png, width, int(width * box.height() / box.width()))


save("doc/ota4_layout.png", top.dbbox(), 1000)

# The p-tap ring round the pair and tail rows frames the crop
ring = next(inst for inst in top.each_inst() if inst.cell.name == "s1_pring")
save("doc/ota4_stage1.png", ring.dbbox().enlarged(1.0, 1.0), 640)
