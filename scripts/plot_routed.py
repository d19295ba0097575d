#!/usr/bin/env python3
"""Layout picture of a routed block"""

import os
import subprocess
import sys
from pathlib import Path

SIZE = 500
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = Path(PDK_ROOT) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, png):
    import pya

    # load the layout with the kit's layer colours, pin labels hidden to keep the picture small
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # keep the block's aspect ratio
    box = view.active_cellview().cell.dbbox()
    scale = SIZE / max(box.width(), box.height())
    view.save_image(png, max(100, round(box.width() * scale)), max(100, round(box.height() * scale)))
    print(f"wrote {png} ({Path(png).stat().st_size // 1024} kB, {box.width():.1f} by {box.height():.1f} um)")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_routed.py LAYOUT.gds PICTURE.png")
    gds, png = sys.argv[1:]
    if not Path(gds).is_file():
        sys.exit(f"plot_routed.py: no layout {gds}")

    # hand the work to KLayout's own interpreter, which has LayoutView
    Path(png).unlink(missing_ok=True)
    command = ["klayout", "-zz", "-r", __file__, "-rd", f"gds={gds}", "-rd", f"png={png}"]
    result = subprocess.run(command)
    if result.returncode != 0 or not Path(png).is_file():
        sys.exit(f"plot_routed.py: klayout failed on {gds}")


# klayout -r runs this file again, with gds and png set by -rd
if __name__ == "__main__":
    if "pya" in sys.modules:
        render(globals()["gds"], globals()["png"])
    else:
        main()
