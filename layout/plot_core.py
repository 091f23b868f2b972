#!/usr/bin/env python3
"""Plot the drawn core (build/gds/anicor_core.gds) for the README: docs/anicor_core.png.

  python3 layout/plot_core.py [--gds ...] [--out ...] [--window x0 y0 x1 y1]
Layers drawn, bottom to top: n-well, diffusion and taps, poly, li, metal1, metal2, metal3.
"""
import argparse

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

STYLE = [  # (layer, datatype), colour, alpha, name
    ((64, 20), "#c8c8a0", 0.5, "n-well"),
    ((65, 20), "#3a9a3a", 0.8, "diffusion"),
    ((65, 44), "#2a6a8a", 0.8, "tap"),
    ((66, 20), "#c03030", 0.7, "poly"),
    ((67, 20), "#9a6ac8", 0.45, "li"),
    ((68, 20), "#3060d0", 0.35, "metal1"),
    ((69, 20), "#d08a20", 0.35, "metal2"),
    ((70, 20), "#30b0b0", 0.45, "metal3"),
]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", default="build/gds/anicor_core.gds")
    ap.add_argument("--out", default="docs/anicor_core.png")
    ap.add_argument("--window", type=float, nargs=4)
    ap.add_argument("--dpi", type=int, default=110)
    args = ap.parse_args()
    cell = gdstk.read_gds(args.gds).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    if args.window:
        x0, y0, x1, y1 = args.window
    fig, ax = plt.subplots(figsize=(5.2, 5.2 * (y1 - y0) / (x1 - x0) + 0.6))
    for (layer, datatype), colour, alpha, name in STYLE:
        polys = [p.points for p in cell.polygons if p.layer == layer and p.datatype == datatype]
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for label in cell.labels:
        x, y = label.origin
        if x0 <= x <= x1 and y0 <= y <= y1:
            ax.text(x, y, label.text, fontsize=5, ha="center", va="center")
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    ax.set_title(f"anicor_core, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=8)
    ax.tick_params(labelsize=6)
    fig.savefig(args.out, dpi=args.dpi, bbox_inches="tight")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
