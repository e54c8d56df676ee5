"""Draws a drawn block's GDS as a PNG in the kit's layer colours: plot_layout.py GDS CELL PNG (run with $PYTHON_EXE)."""
import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 800, 800


def main(gds, cell, png):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        sys.exit("plot_layout: PDK_ROOT is not set")
    colours = os.path.join(kit, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no layout {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        sys.exit(f"plot_layout: {gds} holds no cell {cell}")
    view.cellview(index).cell = layout.cell(cell)
    view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
