# Layout pictures of the drawn cells
#
# Usage: python3 doc/plots/layout.py, after make layout. Writes
# doc/plots/CELL.png for each drawn cell, with the kit's layer colours.
import os
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

for cell in ("cotlatch_preamp", "cotlatch_latch", "cotlatch_trim_dac", "cotlatch_bias",
             "cotlatch_converter", "cotlatch_core", "cotlatch"):
    # Load the cell with every level of its hierarchy shown
    view = lay.LayoutView()
    view.load_layout(os.path.join(root, "build/layout", cell + ".gds"), 0)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # Write a small picture
    path = os.path.join(root, "doc/plots", cell + ".png")
    view.save_image(path, 900, 700)
    print("wrote", path)
