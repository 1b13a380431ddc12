#!/usr/bin/env python3
"""Layout picture of the capacitor array"""

import argparse
import pathlib
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch, Rectangle  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import sar_cdac  # noqa: E402
from sar_analysis.parts import name  # noqa: E402

# colour of each capacitor's a-half and b-half
GROUPS = {
    "C256": ("#c0392b", "#2e5fa8"),
    "C128": ("#e67e22", "#30a0b8"),
    "C64": ("#d4ac0d", "#3a9a4a"),
    "C32": ("#a04080", "#7060c0"),
    "small": ("#f1948a", "#85c1e9"),
}
GREY = "#b0b0b0"


def colour(part):
    """Colour of a unit: its capacitor half, black for the terminating unit, grey for a dummy."""
    if part is None:
        return GREY
    if part == sar_cdac.TERMINATING:
        return "#000000"
    capacitor = name(part).split(".")[0]
    half = int(capacitor.endswith("b"))
    return GROUPS.get(capacitor.rstrip("ab"), GROUPS["small"])[half]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    parts = sar_cdac.placement()

    def boxes(layer, datatype):
        index = layout.find_layer(layer, datatype)
        for shape in top.shapes(index).each():
            if shape.is_box() or shape.is_polygon():
                yield shape.dbbox()

    figure, axes = plt.subplots(figsize=(7.6, 5.4), dpi=110)

    # draw the bottom plate wiring thinly, then the plates, the MIMs and the top plate metal
    for box in boxes(10, 0):
        axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), color="#9aa6c8", lw=0))
    for box in boxes(30, 0):
        axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), color="#6fa8a8", lw=0))
    for box in boxes(50, 0):
        axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), color="#3a8a3a", lw=0))
    for box in boxes(67, 0):
        axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), fill=False, ec="#808080", lw=0.3))
    for box in boxes(36, 0):
        column = round(box.left / sar_cdac.PITCH_X)
        row = round(box.bottom / sar_cdac.PITCH_Y)
        on_grid = abs(box.left - column * sar_cdac.PITCH_X) < 1e-3 and abs(box.bottom - row * sar_cdac.PITCH_Y) < 1e-3
        part = parts.get((column, row)) if on_grid else None
        axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), color=colour(part), lw=0))
    for box in boxes(126, 0):
        axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), fill=False, ec="#c03030",
                                 lw=0.4, alpha=0.6))

    # frame and legend
    bbox = top.dbbox()
    axes.set_xlim(bbox.left - 1, bbox.right + 1)
    axes.set_ylim(bbox.bottom - 1, bbox.top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("sar_cdac: units by capacitor half, dummy ring grey, terminating unit black", fontsize=9)
    handles = [Patch(color=colours[half], label=f"{capacitor}{'ab'[half] if capacitor != 'small' else ''}")
               for capacitor, colours in GROUPS.items() for half in (0, 1)]
    handles[-2].set_label("C1 to C16, a")
    handles[-1].set_label("C1 to C16, b")
    axes.legend(handles=handles, fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"plot_layout: wrote {args.png}")


if __name__ == "__main__":
    main()
