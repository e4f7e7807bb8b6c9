#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def layer_properties():
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set: it must name the folder that holds the ihp-sg13g2 kit")
    path = os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES)
    if not os.path.isfile(path):
        raise SystemExit(f"{path}: no such file, so PDK_ROOT holds no ihp-sg13g2 kit")
    return path


def plot(gds, png, width):
    properties = layer_properties()
    if not os.path.isfile(gds):
        raise SystemExit(f"{gds}: no such layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


def main():
    parser = argparse.ArgumentParser(description="write a picture of a drawn block")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    arguments = parser.parse_args()
    plot(arguments.gds, arguments.png, arguments.width)
    size = os.path.getsize(arguments.png)
    if size > 200_000:
        sys.exit(f"{arguments.png}: {size} bytes, over 200 kB")
    print(f"{arguments.png}: {size} bytes")


if __name__ == "__main__":
    main()
