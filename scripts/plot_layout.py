#!/usr/bin/env python3
"""Layout picture of a drawn block"""

import os
import subprocess
import sys
from pathlib import Path

WIDTH = 1200
MAX_HEIGHT = 900
SMALL_SIZE = 500
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = Path(PDK_ROOT) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, png, small):
    import pya

    # load the layout with the kit's layer colours; a small picture hides the pin labels
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false" if small else "true")
    view.load_layout(gds, True)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # keep the block's aspect ratio within the picture size
    box = view.active_cellview().cell.dbbox()
    scale = min(WIDTH / box.width(), MAX_HEIGHT / box.height())
    if small:
        scale = SMALL_SIZE / max(box.width(), box.height())
    view.save_image(png, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
    print(f"wrote {png} ({Path(png).stat().st_size // 1024} kB, {box.width():.1f} by {box.height():.1f} um)")


def main():
    arguments = [word for word in sys.argv[1:] if word != "--small"]
    small = "--small" in sys.argv[1:]
    if len(arguments) != 2:
        sys.exit("usage: plot_layout.py [--small] LAYOUT.gds PICTURE.png")
    gds, png = arguments
    if not Path(gds).is_file():
        sys.exit(f"plot_layout.py: no layout {gds}")
    Path(png).unlink(missing_ok=True)

    # hand the work to KLayout's own interpreter, which has LayoutView
    command = ["klayout", "-zz", "-r", __file__, "-rd", f"gds={gds}", "-rd", f"png={png}",
               "-rd", f"small={int(small)}"]
    result = subprocess.run(command)
    if result.returncode != 0 or not Path(png).is_file():
        sys.exit(f"plot_layout.py: klayout failed on {gds}")


# klayout -r runs this file again, with gds and png set by -rd
if __name__ == "__main__":
    if "pya" in sys.modules:
        render(globals()["gds"], globals()["png"], globals().get("small") == "1")
    else:
        main()
