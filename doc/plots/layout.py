"""Draws doc/plots/CELL_layout.png for each drawn block from the GDS that `make layout` builds.

Usage: python3 doc/plots/layout.py [build/layout/CELL.gds ...]
Needs KLayout's Python module (klayout) and the sky130A layer properties under $PDK_ROOT.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

PIXELS = 900
DRAWN = ("ota1", "integrator1", "bias", "ota2", "ota_adder", "integrator2", "adder")


def draw(gds):
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for path in (gds, properties):
        if not path.is_file():
            raise SystemExit(f"missing {path}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(PIXELS * box.height() / box.width())
    out = Path(__file__).with_name(f"{gds.stem}_layout.png")
    view.save_image(str(out), PIXELS, height)
    print(f"wrote {out}, {box.width():.1f} x {box.height():.1f} um")


def main():
    paths = sys.argv[1:] or [f"build/layout/{cell}.gds" for cell in DRAWN]
    for path in paths:
        draw(Path(path))


if __name__ == "__main__":
    main()
