# lna_core layout picture

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description="Draw the lna_core GDS as a PNG picture.")
    parser.add_argument("gds", nargs="?", default="build/gds/lna_core.gds")
    parser.add_argument("png", nargs="?", default="doc/lna_core_layout.png")
    parser.add_argument("--width", type=int, default=1100)
    arguments = parser.parse_args()

    # check the inputs
    gds = Path(arguments.gds)
    if not gds.is_file():
        sys.exit(f"plot_layout: no GDS {gds}; build it with layout/lna_core.py first")
    if "PDK_ROOT" not in os.environ:
        sys.exit("plot_layout: PDK_ROOT is not set")
    properties = Path(os.environ["PDK_ROOT"]) / LAYER_PROPERTIES
    if not properties.is_file():
        sys.exit(f"plot_layout: no layer properties {properties}")

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # hide layers that only mark devices
    hidden = {"HeatTrans", "HeatRes", "TEXT", "Substrate", "EXTBlock", "PolyRes", "nBuLay"}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if any(node.name.startswith(name) for name in hidden):
            node.visible = False
        iterator.next()

    # write the picture
    bbox = view.active_cellview().cell.dbbox()
    height = int(arguments.width * bbox.height() / bbox.width())
    png = Path(arguments.png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), arguments.width, height)
    print(f"plot_layout: wrote {png} ({png.stat().st_size // 1024} kB) from {gds}")


if __name__ == "__main__":
    main()
