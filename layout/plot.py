"""Draws doc/kw_core_layout.png from build/layout/kw_core.gds (written by `make layout`).

KLayout's Python module ($PYTHON_EXE) renders the GDS with the kit's layer properties
(sg13g2.lyp), every level of the hierarchy shown, 1600 pixels wide.

    $PYTHON_EXE layout/plot.py [build/layout/kw_core.gds] [doc/kw_core_layout.png]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 1600


def main(argv):
    gds = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "layout", "kw_core.gds")
    png = argv[2] if len(argv) > 2 else os.path.join(ROOT, "docs", "kw_core_layout.png")
    if not os.path.isfile(gds):
        print(f"plot: {gds} is missing (make layout writes it)")
        return 1
    if not os.path.isfile(LYP):
        print(f"plot: the kit's layer properties {LYP} are missing")
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    cell = view.active_cellview().cell
    box = cell.dbbox().enlarged(2.0, 2.0)
    height = max(100, int(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(box), False)
    print(f"plot: {png} from {gds} ({cell.name}, {box.width():.1f} x {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
