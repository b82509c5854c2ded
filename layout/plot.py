#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py: picture of the drawn column for the datasheet
# ---------------------------------------------------------------------------
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawing order, bottom first: (layer, datatype), colour, opacity
STYLE = [
    ((64, 20), "#e8e0a0", 0.5),   # nwell
    ((65, 20), "#2e9e3e", 0.8),   # diff
    ((65, 44), "#7fbf5f", 0.8),   # tap
    ((66, 20), "#d0302a", 0.8),   # poly
    ((67, 20), "#8a5cc2", 0.5),   # li
    ((68, 20), "#3a6fd8", 0.45),  # met1
    ((69, 20), "#d88a2a", 0.45),  # met2
    ((70, 20), "#2ab0c8", 0.35),  # met3
    ((89, 44), "#c02a8a", 0.45),  # capm
    ((71, 20), "#6a6a6a", 0.35),  # met4
    ((72, 20), "#b0a080", 0.2),   # met5
]
OUTLINE = (235, 4)


def plot(gds, png):
    library = gdstk.read_gds(gds)
    top = [cell for cell in library.top_level() if cell.name == "column"][0]
    (x0, y0), (x1, y1) = top.bounding_box()
    figure, axes = plt.subplots(figsize=(4.0, 4.0 * (y1 - y0) / (x1 - x0)), dpi=150)
    for (layer, datatype), colour, alpha in STYLE:
        shapes = top.get_polygons(layer=layer, datatype=datatype)
        if shapes:
            axes.add_collection(PolyCollection([p.points for p in shapes], facecolors=colour,
                                               edgecolors="none", alpha=alpha))
    for outline in top.get_polygons(layer=OUTLINE[0], datatype=OUTLINE[1]):
        points = outline.points
        axes.add_collection(PolyCollection([points], facecolors="none", edgecolors="black",
                                           linewidths=0.5, linestyles="dashed"))
    for reference in top.references:
        (rx0, ry0), (rx1, ry1) = reference.bounding_box()
        axes.text(x1 + 1.0, (ry0 + ry1) / 2, reference.cell.name, fontsize=6, va="center")
    axes.set_xlim(x0 - 1, x1 + 14)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um", fontsize=6)
    axes.tick_params(labelsize=6)
    figure.tight_layout()
    figure.savefig(png, bbox_inches="tight")


if __name__ == "__main__":
    plot(sys.argv[1] if len(sys.argv) > 1 else "build/gds/column.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/column_layout.png")
