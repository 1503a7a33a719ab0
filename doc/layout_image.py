"""Generates doc/core_layout.png, KLayout's image of the built core GDS (make layout first)."""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYER_FILE = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HEIGHT_PX = 1000


def main():
    gds = ROOT / "build" / "layout" / "core.gds"
    if not gds.is_file():
        print(f"{gds}: not built (make layout)", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(os.path.expandvars(LAYER_FILE))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(2.0, 2.0))
    width = round(HEIGHT_PX * box.width() / box.height())
    view.save_image(str(ROOT / "doc" / "core_layout.png"), width, HEIGHT_PX)
    return 0


if __name__ == "__main__":
    sys.exit(main())
