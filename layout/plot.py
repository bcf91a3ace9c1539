"""Layout plot: a PNG of the drawn layers of one block's GDS, or of the core with its blocks and pins named

    python3 layout/plot.py build/gds/BLOCK.gds doc/BLOCK_layout.png [--window x0 y0 x1 y1]
"""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Colours of the drawn layers, lowest first
STYLE = [
    ((64, 20), "nwell", "#c8e6c9"),
    ((65, 44), "tap", "#8d6e63"),
    ((65, 20), "diff", "#66bb6a"),
    ((66, 20), "poly", "#e53935"),
    ((67, 20), "li1", "#ab47bc"),
    ((68, 20), "met1", "#1e88e5"),
    ((69, 20), "met2", "#f9a825"),
    ((70, 20), "met3", "#00acc1"),
    ((89, 44), "capm", "#5d4037"),
    ((71, 20), "met4", "#3949ab"),
    ((72, 20), "met5", "#90a4ae"),
]
PIN_LABELS = (72, 5)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--window", type=float, nargs=4, help="x0 y0 x1 y1 in um")
    args = parser.parse_args()
    print(f"plot.py: reading {args.gds}", flush=True)
    library = gdstk.read_gds(args.gds)
    cell = library.top_level()[0]
    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()
    if args.window:
        x0, y0, x1, y1 = args.window
    scale = 7.0 / max(x1 - x0, y1 - y0)
    figure, axes = plt.subplots(figsize=((x1 - x0) * scale + 0.4, (y1 - y0) * scale + 0.4))
    for (layer, datatype), name, colour in STYLE:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=0.55, label=name))
    # Name each placed block and each pin on metal 5
    for reference in cell.references:
        (left, bottom), (right, top) = reference.bounding_box()
        axes.text((left + right) / 2, top + 2, reference.cell.name, ha="center", va="bottom", fontsize=7)
    for label in cell.labels:
        if (label.layer, label.texttype) == PIN_LABELS:
            axes.text(label.origin[0], label.origin[1], label.text, rotation=90, ha="center", va="bottom",
                      fontsize=4)
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {cell.bounding_box()[1][0] - cell.bounding_box()[0][0]:.0f} x "
                   f"{cell.bounding_box()[1][1] - cell.bounding_box()[0][1]:.0f} um")
    axes.legend(loc="upper left", fontsize=6, ncol=5, framealpha=0.8)
    figure.tight_layout()
    figure.savefig(args.png, dpi=150)
    print(f"plot.py: wrote {args.png}", flush=True)


if __name__ == "__main__":
    main()
