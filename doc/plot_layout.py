"""Draw the core's three GDS files side by side into doc/layout_core.png.

$PYTHON_EXE doc/plot_layout.py  (after make core)
"""

import os
import sys

import klayout.db as kdb
import klayout.lay as lay

BLOCKS = ["doubler", "pfd", "cp"]
GAP = 10.0


def main(out="doc/layout_core.png"):
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    core = kdb.Layout()
    core.dbu = 0.001
    top = core.create_cell("core")
    x = 0.0
    for block in BLOCKS:
        path = f"build/layout/{block}.gds"
        if not os.path.exists(path):
            print(f"plot_layout: {path} is missing, run make core first", file=sys.stderr)
            return 1
        part = kdb.Layout()
        part.read(path)
        cell = core.create_cell(block)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    core.write("build/layout/core_view.gds")

    view = lay.LayoutView()
    view.load_layout("build/layout/core_view.gds", True)
    view.load_layer_props(layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1400, 560)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
