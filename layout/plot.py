#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawing order, bottom up: (layer, datatype, colour, alpha, name)
LAYERS = [
    ((1, 0), "#2e8b57", 0.35, "Activ"),
    ((14, 0), "#d2b48c", 0.15, None),
    ((33, 0), "#ff4500", 0.9, "EmWind"),
    ((5, 0), "#b22222", 0.6, "GatPoly"),
    ((128, 0), "#8b4513", 0.35, "PolyRes"),
    ((8, 0), "#1e64c8", 0.45, "Metal1"),
    ((10, 0), "#c83232", 0.40, "Metal2"),
    ((30, 0), "#32a032", 0.40, "Metal3"),
    ((50, 0), "#b4a000", 0.35, "Metal4"),
    ((67, 0), "#8a2be2", 0.35, "Metal5"),
]


def plot(cell_name, gds, png):
    library = gdstk.read_gds(str(gds))
    cell = next(cell for cell in library.top_level() if cell.name == cell_name)
    polygons = cell.get_polygons(depth=None)
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(7.5, 7.5 * (y1 - y0) / (x1 - x0) + 0.8), dpi=110)
    for (layer, datatype), colour, alpha, name in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors=colour, linewidths=0.3, alpha=alpha, label=name))
    for label in cell.labels:
        if label.texttype == 25:
            axes.annotate(label.text, label.origin, fontsize=7, ha="center", va="center",
                          bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})
    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 0.5, y1 + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell_name} ({x1 - x0:.1f} x {y1 - y0:.1f} um)", fontsize=10)
    handles = [h for h in axes.collections if h.get_label() and not h.get_label().startswith("_")]
    axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=4, fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png, metadata={"Software": "layout/plot.py"})


if __name__ == "__main__":
    for name in sys.argv[1:]:
        plot(name, Path("build/gds") / f"{name}.gds", Path("doc") / f"{name}.png")
