"""Layout pictures for the datasheet"""

import os
import sys
from pathlib import Path

import pya

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv):
    if len(argv) != 2:
        print("usage: plot_layout.py CELL_GDS OUTPUT_PNG", file=sys.stderr)
        return 2
    source, target = argv
    if not Path(source).is_file():
        print(f"missing layout {source}", file=sys.stderr)
        return 1

    # load the cell with the kit's colours
    view = pya.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # keep the picture small for the repository
    box = view.active_cellview().cell.dbbox()
    width = 640
    height = max(160, min(640, int(width * box.height() / max(box.width(), 1e-3))))
    view.save_image(target, width, height)
    print(f"wrote {target} ({width} x {height}) from {source}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
