# Layout plot of a drawn cell

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS with the kit's layer colours.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--height", type=int, default=900, help="image height in pixels")
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        print(f"plot: {arguments.gds} does not exist")
        return 1
    properties = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        print(f"plot: no layer properties at {properties}")
        return 1

    # Load the layout with every level of the hierarchy shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    # Fit the cell with a small margin, keeping its aspect
    box = view.active_cellview().cell.dbbox()
    margin = 0.03 * max(box.width(), box.height())
    box = box.enlarged(db.DVector(margin, margin))
    height = arguments.height
    width = max(1, round(height * box.width() / box.height()))
    view.zoom_box(box)

    # Write the image; make layout-plot generates doc/lomrail_fold_layout.png this way
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), width, height)
    print(f"plot: wrote {arguments.png}, {width} x {height} pixels, "
          f"{box.width() - 2 * margin:.1f} x {box.height() - 2 * margin:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
