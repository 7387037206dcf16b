#!/usr/bin/env python3
"""Small PNG of a drawn GDS for the datasheet, metals and devices only."""
import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn bottom to top; wells and implants are left out so the devices stay readable
LAYERS = [
    ((31, 0), "NWell", "#c8e6c9", 0.5),
    ((1, 0), "Activ", "#66bb6a", 0.7),
    ((5, 0), "GatPoly", "#e53935", 0.8),
    ((128, 0), "PolyRes", "#8d6e63", 0.8),
    ((8, 0), "Metal1", "#1e88e5", 0.45),
    ((10, 0), "Metal2", "#8e24aa", 0.45),
    ((30, 0), "Metal3", "#fb8c00", 0.45),
    ((67, 0), "Metal5", "#00acc1", 0.3),
    ((36, 0), "MIM", "#455a64", 0.6),
    ((126, 0), "TopMetal1", "#fdd835", 0.35),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell", default="cml_line")
    parser.add_argument("--png", required=True)
    parser.add_argument("--width", type=float, default=9.0, help="figure width (inches)")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    top = next((cell for cell in library.cells if cell.name == args.cell), None)
    if top is None:
        raise SystemExit(f"{args.gds} has no cell {args.cell}")
    (left, bottom), (right, top_edge) = top.bounding_box()
    height = args.width * (top_edge - bottom) / (right - left)
    figure, axes = plt.subplots(figsize=(args.width, max(height, 1.2)), dpi=150)

    drawn = 0
    for (layer, datatype), name, colour, alpha in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        axes.add_collection(PolyCollection([polygon.points for polygon in polygons], facecolors=colour,
                                           edgecolors="none", alpha=alpha, label=name))
        drawn += len(polygons)
    if not drawn:
        raise SystemExit(f"{args.cell} has nothing on the plotted layers")

    axes.set_xlim(left, right)
    axes.set_ylim(bottom, top_edge)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{args.cell}, {right - left:.1f} x {top_edge - bottom:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.savefig(args.png, bbox_inches="tight")
    print(f"wrote {args.png} from {drawn} polygons")


if __name__ == "__main__":
    main()
