"""Plot of the drawn qfg_bank for the documents."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn bottom up, (layer, datatype): colour, opacity
STYLE = {
    (64, 18): ("#c8b8e8", 0.5),  # deep nwell
    (64, 20): ("#9ecae1", 0.5),  # nwell
    (65, 20): ("#31a354", 0.8),  # diffusion
    (65, 44): ("#a1d99b", 0.8),  # tap
    (66, 20): ("#de2d26", 0.6),  # poly
    (67, 20): ("#8c6bb1", 0.4),  # li
    (68, 20): ("#3182bd", 0.35),  # metal1
    (69, 20): ("#e6550d", 0.35),  # metal2
    (70, 20): ("#636363", 0.25),  # metal3
    (89, 44): ("#fdd0a2", 0.6),  # MIM
    (71, 20): ("#756bb1", 0.3),  # metal4
}


def plot(gds, png):
    cell = gdstk.read_gds(gds).top_level()[0]
    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(12, 12 * (y1 - y0) / (x1 - x0) + 0.6), dpi=110)
    for key, (colour, alpha) in STYLE.items():
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == key]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"qfg_bank, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    plot(sys.argv[1], Path(sys.argv[2]))
