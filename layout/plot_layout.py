import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "gds" / "gs_buf.gds"
TARGET = ROOT / "doc" / "plots" / "gs_buf_layout.png"

# layer, colour, opacity, name; drawn in this order
LAYERS = [
    ((64, 20), "#f0e68c", 0.35, "nwell"),
    ((65, 20), "#2e8b57", 0.8, "diff"),
    ((65, 44), "#8b4513", 0.8, "tap"),
    ((66, 20), "#d62728", 0.7, "poly"),
    ((67, 20), "#9467bd", 0.5, "li1"),
    ((68, 20), "#1f77b4", 0.45, "met1"),
    ((69, 20), "#ff7f0e", 0.45, "met2"),
    ((70, 20), "#17becf", 0.5, "met3"),
    ((89, 44), "#e377c2", 0.5, "capm"),
    ((71, 20), "#2ca02c", 0.6, "met4"),
]


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else SOURCE
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else TARGET
    cell = gdstk.read_gds(source).top_level()[0]
    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()

    figure, axes = plt.subplots(figsize=(6.0, 4.5 * (y1 - y0) / (x1 - x0) + 1.0), dpi=110)
    for (layer, datatype), colour, alpha, name in LAYERS:
        shapes = [polygon.points for polygon in polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=alpha, label=name))
    for label in cell.get_labels():
        if label.texttype == 5:
            axes.annotate(label.text, label.origin, fontsize=7, ha="center", va="bottom",
                          weight="bold")
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("gs_buf layout")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
