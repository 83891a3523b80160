#!/usr/bin/env python3
"""Draws the core layout into a small PNG: diffusion, poly, metals and MIM, flattened."""
import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# LAYERS, BOTTOM UP
LAYERS = [
    ((31, 0), "NWell", "#d9f2d9"),
    ((1, 0), "Activ", "#2ca02c"),
    ((5, 0), "GatPoly", "#d62728"),
    ((8, 0), "Metal1", "#1f77b4"),
    ((10, 0), "Metal2", "#9467bd"),
    ((30, 0), "Metal3", "#8c564b"),
    ((50, 0), "Metal4", "#e377c2"),
    ((67, 0), "Metal5", "#7f7f7f"),
    ((36, 0), "MIM", "#bcbd22"),
    ((126, 0), "TopMetal1", "#ff7f0e"),
]

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
args = parser.parse_args()

cell = gdstk.read_gds(args.gds).top_level()[0]
shapes = {}
for polygon in cell.get_polygons():
    shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

figure, axes = plt.subplots(figsize=(10, 4.2), dpi=110)
for key, name, colour in LAYERS:
    if key in shapes:
        axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=0.55,
                                           label=name))
(x0, y0), (x1, y1) = cell.bounding_box()
axes.set_xlim(x0 - 2, x1 + 2)
axes.set_ylim(y0 - 2, y1 + 2)
axes.set_aspect("equal")
axes.set_xlabel("um")
axes.legend(loc="upper left", fontsize=6, ncol=5, frameon=False)
axes.set_title("Gazmit core: mixer, key switch, driver", fontsize=9)
figure.tight_layout()
figure.savefig(args.png)
