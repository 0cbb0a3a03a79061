#!/usr/bin/env python3
"""Layout pictures"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH_PX = 900


def top_cell(layout, path):
    """The one top cell of a layout file."""
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, not one")
    return tops[0]


def picture(gds, png, width=WIDTH_PX):
    """Draw one GDS file into a PNG whose height follows the cell's aspect, and return the size in um."""
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing: run make layout first")
    if not LAYER_PROPERTIES.is_file():
        raise FileNotFoundError(f"{LAYER_PROPERTIES} is missing")
    layout = db.Layout()
    layout.read(str(gds))
    cell = top_cell(layout, gds)
    box = cell.dbbox()
    if box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"{gds} is empty")

    # Fit the view to the cell with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    height = max(120, int(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    return cell.name, box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG pictures of drawn leaves")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, required=True, help="folder for the pictures")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    for gds in args.gds:
        png = args.out / f"layout_{gds.stem}.png"
        try:
            name, width, height = picture(gds, png)
        except (OSError, ValueError, RuntimeError) as error:
            print(f"plot_layout: {error}", file=sys.stderr)
            return 1
        print(f"plot_layout: {name} is {width:.2f} um by {height:.2f} um ({width * height:.0f} um2), drawn into {png}",
              flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
