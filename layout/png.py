#!/usr/bin/env python3
"""Draws a GDS as a PNG with the kit's layer colours: png.py LAYOUT.gds OUT.png [WIDTH]."""
import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    if not os.path.isfile(argv[1]):
        print(f"error: no layout at {argv[1]}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(argv[1])
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    width = int(argv[3]) if len(argv) == 4 else 900
    view.save_image(argv[2], width, max(1, round(width * box.height() / box.width())))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
