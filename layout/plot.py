#!/usr/bin/env python3
"""Plots a drawn GDS cell for the datasheet."""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# (layer, datatype): name, colour, opacity, drawn bottom to top
LAYERS = {
    (14, 0): ("pSD", "#d9c27a", 0.5),
    (1, 0): ("Activ", "#3cb043", 0.6),
    (5, 0): ("GatPoly", "#c0392b", 0.3),
    (8, 0): ("Metal1", "#2e6fd8", 0.45),
    (10, 0): ("Metal2", "#8e44ad", 0.8),
    (30, 0): ("Metal3", "#e67e22", 0.8),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="mirror_array")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    cell = next(each for each in library.top_level() if each.name == args.cell)
    figure, axes = plt.subplots(figsize=(5, 5.4), dpi=110)
    for (layer, datatype), (name, colour, alpha) in LAYERS.items():
        shapes = [polygon.points for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{args.cell}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=6, fontsize=7, frameon=False)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
