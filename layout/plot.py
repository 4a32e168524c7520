"""Picture of the drawn core for doc/layout.png."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "stage1.gds"
PROPERTIES = Path(os.environ.get("KLAYOUT_PATH", "")) / "tech" / "sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (128, 0)}


def main(output, width=900, height=720):
    if not PROPERTIES.is_file():
        sys.exit(f"no layer properties at {PROPERTIES}; set KLAYOUT_PATH")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(PROPERTIES))
    layout = view.cellview(0).layout()
    for item in view.each_layer():
        info = layout.get_info(item.layer_index()) if item.layer_index() >= 0 else None
        item.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), width, height)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "doc" / "layout.png")
