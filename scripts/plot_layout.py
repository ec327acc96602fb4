#!/usr/bin/env python3
"""Plot the drawn generator core from its GDS."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
from matplotlib.collections import PolyCollection

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plot_common import finish, page  # noqa: E402

# drawn layers, bottom first: GDS layer, colour, opacity
LAYERS = [("n-well", (64, 20), "#c8c8c8", 0.5), ("diffusion", (65, 20), "#3c9c3c", 0.8),
          ("poly", (66, 20), "#d03030", 0.6), ("res_high_po", (86, 20), "#ff9900", 0.4),
          ("metal 1", (68, 20), "#3050d0", 0.35), ("metal 2", (69, 20), "#b040c0", 0.35),
          ("metal 3", (70, 20), "#20a0a0", 0.35), ("MIM", (89, 44), "#806000", 0.5)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS written by layout/expcore.py")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--label", action="append", help="view and command, printed under the plot")
    args = parser.parse_args()
    labels = args.label or ["drawn layout: make layout-plot (layout/expcore.py writes the GDS, "
                            "scripts/plot_layout.py draws it)"]

    print(f"reading {args.gds}")
    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.top_cell()
    scale = layout.dbu

    figure, axes = page()
    for name, (number, datatype), colour, alpha in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        shapes = [[(point.x * scale, point.y * scale) for point in polygon.each_point_hull()] for polygon in region.each()]
        print(f"drawing {name}: {len(shapes)} shapes")
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))

    box = cell.bbox()
    axes.set_xlim(box.left * scale - 2, box.right * scale + 2)
    axes.set_ylim(box.bottom * scale - 2, box.top * scale + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {box.width() * scale:.0f} x {box.height() * scale:.0f} um, "
                   "drawn by layout/expcore.py", fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    finish(figure, labels, args.output)


if __name__ == "__main__":
    main()
