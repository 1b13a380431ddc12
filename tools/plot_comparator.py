#!/usr/bin/env python3
"""Layout picture of the comparator"""

import argparse
import pathlib

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch, Polygon  # noqa: E402

# drawing layers, from the bottom up, with their colours
LAYERS = [
    ("NWell", (31, 0), "#f3e3c3"),
    ("Activ", (1, 0), "#3a9a4a"),
    ("GatPoly", (5, 0), "#c0392b"),
    ("Metal1", (8, 0), "#2e5fa8"),
    ("Metal2", (10, 0), "#a04080"),
    ("Metal3", (30, 0), "#e67e22"),
    ("Metal4", (50, 0), "#30a0b8"),
    ("Metal5", (67, 0), "#b8b020"),
    ("TopMetal1", (126, 0), "#7f6a50"),
]
PINS = [(8, 2), (10, 2), (30, 2), (50, 2)]


def shapes(layout, cell, layer):
    """Every polygon of one layer of a cell, flattened, in um."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [polygon.to_dtype(layout.dbu) for polygon in db.Region(cell.begin_shapes_rec(index)).each()]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("preamp")
    parser.add_argument("latch")
    parser.add_argument("png")
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(5.6, 7.6), dpi=110)

    # stack the latch on the preamp's top edge, where their outputs and inputs meet
    offset = 0.0
    for path in (args.preamp, args.latch):
        layout = db.Layout()
        layout.read(path)
        top = layout.top_cell()
        box = top.dbbox()
        shift = offset - box.bottom
        for _, layer, colour in LAYERS:
            alpha = 0.35 if layer in ((31, 0), (126, 0)) else 0.55
            for polygon in shapes(layout, top, layer):
                points = [(point.x, point.y + shift) for point in polygon.each_point_hull()]
                axes.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor="none", alpha=alpha))
        for layer in PINS:
            index = layout.find_layer(*layer)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    axes.text(shape.dtext.x, shape.dtext.y + shift, shape.dtext.string, fontsize=6,
                              ha="center", va="center")
        axes.text(box.right + 0.3, offset + box.height() / 2, top.name, rotation=90, va="center", fontsize=8)
        offset += box.height()
        print(f"plot_comparator: drew {top.name} from {path}")

    axes.axvline(0, color="#404040", linewidth=0.5, linestyle=":")
    axes.set_xlim(-10.5, 10.5)
    axes.set_ylim(-0.5, offset + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um), mirror axis at 0")
    axes.set_ylabel("y (um)")
    axes.set_title("sar_preamp with sar_latch on its top edge", fontsize=9)
    axes.legend(handles=[Patch(color=colour, label=name) for name, _, colour in LAYERS], fontsize=6,
                loc="upper left", bbox_to_anchor=(1.04, 1.0))
    figure.tight_layout()
    pathlib.Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    print(f"plot_comparator: wrote {args.png}")


if __name__ == "__main__":
    main()
