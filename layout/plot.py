"""Picture of a drawn block for doc/layout_BLOCK.png."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("KLAYOUT_PATH", "")) / "tech" / "sg13g2.lyp"
# actives, poly, three metals, the wells and buried layer, the resistors' and MIMs' markers
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (32, 0), (36, 0), (128, 0)}


def main(block, output, width=900, height=720):
    if not PROPERTIES.is_file():
        sys.exit(f"no layer properties at {PROPERTIES}; set KLAYOUT_PATH")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    gds = ROOT / "build" / "gds" / f"{block}.gds"
    if not gds.is_file():
        sys.exit(f"no layout at {gds}; run make gds")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    layout = view.cellview(0).layout()
    for item in view.each_layer():
        info = layout.get_info(item.layer_index()) if item.layer_index() >= 0 else None
        item.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py BLOCK OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
