#!/usr/bin/env python3
"""Plot the drawn generator leaves side by side from their GDS files."""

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
    parser.add_argument("gds", nargs="+", help="GDS files written by the layout scripts, left to right")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--label", action="append", help="view and command, printed under the plot")
    args = parser.parse_args()
    labels = args.label or ["drawn layout: make layout-plot (the scripts in layout/ write the GDS, "
                            "scripts/plot_layout.py draws it)"]

    figure, axes = page()
    left, bottom, top, titles = 0.0, 0.0, 0.0, []
    for path in args.gds:
        print(f"reading {path}")
        layout = db.Layout()
        layout.read(path)
        cell = layout.top_cell()
        scale = layout.dbu
        box = cell.bbox()

        # shift each leaf to the right of the one before
        dx, dy = left - box.left * scale, -box.top * scale
        for number, (name, (layer, datatype), colour, alpha) in enumerate(LAYERS):
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            region = db.Region(cell.begin_shapes_rec(index)).merged()
            shapes = [[(point.x * scale + dx, point.y * scale + dy) for point in polygon.each_point_hull()]
                      for polygon in region.each()]
            print(f"drawing {cell.name} {name}: {len(shapes)} shapes")
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha,
                                               label=name if path == args.gds[0] else None, zorder=number))
        width, height = box.width() * scale, box.height() * scale
        axes.text(left + width / 2, 4, cell.name, ha="center", va="bottom", fontsize=8)
        titles.append(f"{cell.name} {width:.0f} x {height:.0f} um")
        bottom = min(bottom, -height)
        left += width + 20

    axes.set_xlim(-2, left - 18)
    axes.set_ylim(bottom - 2, top + 16)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(", ".join(titles), fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    finish(figure, labels, args.output)


if __name__ == "__main__":
    main()
