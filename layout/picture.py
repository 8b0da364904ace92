import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main(cell="notrect", out=ROOT / "doc" / "notrect_layout.png", width=1800, height=300):
    view = lay.LayoutView()
    view.load_layout(str(ROOT / "build" / "gds" / f"{cell}.gds"))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.4")
    view.zoom_fit()
    view.save_image(str(out), width, height)
    print(out)


if __name__ == "__main__":
    main(*sys.argv[1:2])
