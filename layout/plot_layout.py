#!/usr/bin/env python3
"""Render a GDS cell to a small PNG with the kit's layer colours."""
import argparse
import os

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=600)
    options = parser.parse_args()

    # load the layout with the kit's colours
    print(f"plot_layout: reading {options.gds}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(options.gds)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # keep the picture's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(options.width * box.height() / box.width()))
    view.save_image(options.png, options.width, height)
    print(f"plot_layout: wrote {options.png} ({options.width} x {height} px)")


if __name__ == "__main__":
    main()
