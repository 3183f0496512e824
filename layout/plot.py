"""PNG of the drawn slice for the README: doc/column_slice.png from build/layout/column.gds.

    $PYTHON_EXE layout/plot.py [GDS] [PNG]
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
WIDTH, HEIGHT = 160, 2100


def main(argv):
    gds = Path(argv[0]) if argv else ROOT / "build" / "layout" / "column.gds"
    png = Path(argv[1]) if len(argv) > 1 else ROOT / "doc" / "column_slice.png"
    if not gds.is_file():
        raise SystemExit(f"no layout at {gds}: run make layout first")
    if not LAYERS.is_file():
        raise SystemExit(f"no layer properties at {LAYERS}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1:])
