"""Writes doc/core_layout.png, the picture of core's layout, from build/gds/core.gds.

Run by make picture after make layout. The PNG is committed; the GDS is not.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds="build/gds/core.gds", png="doc/core_layout.png", width=900):
    if not Path(gds).is_file():
        print(f"{gds}: missing; run make layout first", file=sys.stderr)
        return 1
    if not LAYERS.is_file():
        print(f"{LAYERS}: missing", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    width = int(width)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
