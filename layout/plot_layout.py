# Layout pictures of the drawn cells
#
# Run as: klayout -zz -r layout/plot_layout.py -rd cells="hplp45 hplp90 clasp_macro"

import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

for cell in cells.split():
    source = os.path.join(root, "build", "layout", f"{cell}.gds")
    target = os.path.join(root, "doc", "plots", f"{cell}_layout.png")
    if not os.path.isfile(source):
        raise SystemExit(f"plot_layout: {source} is missing, run make layout first")

    # draw every level, fitted
    view = pya.LayoutView()
    view.load_layout(source, 0)
    view.load_layer_props(layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # fit the picture's height to the cell, so a wide cell leaves no empty band
    box = view.active_cellview().layout().top_cell().dbbox()
    height = min(700, max(300, round(900 * box.height() / box.width()) + 60))
    view.save_image(target, 900, height)
    print(f"plot_layout: wrote {os.path.relpath(target, root)}")
