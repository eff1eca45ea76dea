import os

import pya

blocks = ["lna_stage1", "lna_stage2", "bias"]
gap = 40.0

layout = pya.Layout()
for name in blocks:
    layout.read(f"build/gds/{name}.gds")

top = layout.create_cell("blocks")
x = 0.0
for name in blocks:
    cell = layout.cell(name)
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + gap

view = pya.LayoutView()
view.show_layout(layout, False)
view.active_cellview().cell = top
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
os.makedirs("doc/plots", exist_ok=True)
view.save_image("doc/plots/layout.png", 1800, 460)
