#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py : picture of a drawn cell for the datasheet
# ------------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout_png.py GDS PNG

Runs under the Python that carries the klayout module, with the kit's
layer colours.
"""

import os
import pathlib
import sys

import klayout.lay as lay

WIDTH = 900


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    gds, png = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for path in (gds, properties):
        if not path.is_file():
            print(f"layout_png.py: no file {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, height)
    if not png.is_file() or png.stat().st_size == 0:
        print(f"layout_png.py: no picture written to {png}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
