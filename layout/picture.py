"""Draws a cell's picture (doc/img/NAME.png) from its GDS."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawing order, bottom up: layer, colour, opacity
STYLE = [
    ((31, 0), "#d9d2a6", 0.5),
    ((1, 0), "#3a9e3a", 0.8),
    ((14, 0), "#e0a030", 0.25),
    ((5, 0), "#c0392b", 0.8),
    ((128, 0), "#7d3c98", 0.8),
    ((8, 0), "#2e86c1", 0.45),
    ((10, 0), "#a0a0a0", 0.45),
    ((30, 0), "#1abc9c", 0.5),
    ((50, 0), "#f39c12", 0.5),
    ((67, 0), "#5d6d7e", 0.35),
    ((126, 0), "#d35400", 0.25),
]


def draw(gds, png):
    cell = gdstk.read_gds(gds).top_level()[0]
    by_layer = {}
    for polygon in cell.get_polygons():
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(9, 9 * (y1 - y0) / (x1 - x0) + 0.6), dpi=110)
    for key, colour, alpha in STYLE:
        if key in by_layer:
            axes.add_collection(PolyCollection(by_layer[key], facecolors=colour, edgecolors="none", alpha=alpha))
    for label in cell.labels:
        axes.annotate(label.text, label.origin, fontsize=5, color="black")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ldo_core.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/img/ldo_core.png")
