# ------------------------------------------------------------------
# picture.py    PNG of the routed nclp_demo from its final GDS
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

from klayout import lay

SIZE = 640


def main(gds, png):
    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
    for path in (Path(gds), layers):
        if not path.is_file():
            sys.exit(f"picture.py: {path}: no such file")

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), SIZE, SIZE)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py FINAL.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
