"""Picture of the drawn core for the documents, from the GDS that layout/core.py writes."""
import sys

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer, colour, opacity, drawn from the bottom up
LAYERS = [
    ((64, 20), "#9fd39f", 0.35),  # n-well
    ((65, 20), "#2e8b57", 0.8),   # diffusion
    ((65, 44), "#6b8e23", 0.8),   # tap
    ((66, 20), "#d22", 0.8),      # poly
    ((66, 13), "#800000", 0.9),   # poly resistor body
    ((68, 20), "#4169e1", 0.35),  # metal 1
    ((69, 20), "#da70d6", 0.35),  # metal 2
    ((70, 20), "#20b2aa", 0.3),   # metal 3
    ((89, 44), "#ff8c00", 0.45),  # MIM top plate
    ((71, 20), "#daa520", 0.3),   # metal 4
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    lib = gdstk.read_gds(gds)
    core = [c for c in lib.top_level() if c.name == "core"][0]
    flat = core.copy("flat").flatten()
    fig, ax = plt.subplots(figsize=(7.0, 5.6), dpi=110)
    for (layer, datatype), colour, alpha in LAYERS:
        polys = [p.points for p in flat.polygons if p.layer == layer and p.datatype == datatype]
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha))
    (x0, y0), (x1, y1) = flat.bounding_box()
    ax.set_xlim(x0 - 2, x1 + 2)
    ax.set_ylim(y0 - 2, y1 + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title("Drawn core, I half left and Q half right (written by layout/plot_core.py)", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    main()
