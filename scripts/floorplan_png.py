#!/usr/bin/env python3
"""Draw the top cell's floorplan from its GDS: placed cells, MIM capacitors, straps, wiring and pins."""

import argparse
import os
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_png import stamp  # noqa: E402

MIM = (36, 0)
STRAP = (126, 0)
WIRES = {(50, 0): ("Metal4", "#2a9d8f"), (67, 0): ("Metal5", "#e76f51")}
PIN_TEXTS = {(10, 25): "Metal2", (30, 25): "Metal3", (50, 25): "Metal4", (126, 25): "TopMetal1"}
SUPPLY_COLOURS = {"vdd": "#d62828", "vss": "#1d3557"}


def boxes(region, dbu):
    for polygon in region.each():
        box = polygon.bbox()
        yield box.left * dbu, box.bottom * dbu, box.width() * dbu, box.height() * dbu


def draw(gds, png, cell_name="biasgen"):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell_name)
    if top is None:
        raise SystemExit(f"no cell {cell_name} in {gds}")
    dbu = layout.dbu
    outline = top.dbbox()

    figure, axes = plt.subplots(figsize=(9, 9 * outline.height() / (outline.width() + 90) + 1.0))
    axes.add_patch(Rectangle((outline.left, outline.bottom), outline.width(), outline.height(),
                             fill=False, edgecolor="black", linewidth=1.2))

    # placed cells and their MIM capacitors
    instances = sorted(top.each_inst(), key=lambda instance: -instance.dbbox().area())
    for instance in instances:
        box = instance.dbbox()
        axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), facecolor="#e9ecef",
                                 edgecolor="#495057", linewidth=0.8))
        axes.text(box.center().x, box.center().y, instance.cell.name, ha="center", va="center",
                  fontsize=11, color="#212529", weight="bold")
        mim = db.Region(instance.cell.begin_shapes_rec(layout.layer(*MIM))).transformed(instance.cplx_trans)
        for x, y, width, height in boxes(mim.merged(), dbu):
            axes.add_patch(Rectangle((x, y), width, height, facecolor="none", edgecolor="#6c757d",
                                     hatch="xx", linewidth=0.6))

    # supply straps, coloured by the label on them
    straps = db.Region(top.shapes(layout.layer(*STRAP))).merged()
    for shape in top.shapes(layout.layer(126, 25)).each():
        if not shape.is_text() or shape.text_string not in SUPPLY_COLOURS:
            continue
        point = shape.text.trans.disp
        piece = straps.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        for x, y, width, height in boxes(piece.decompose_convex_to_region() if hasattr(piece, "decompose_convex_to_region") else piece, dbu):
            axes.add_patch(Rectangle((x, y), width, height, facecolor=SUPPLY_COLOURS[shape.text_string],
                                     alpha=0.22, edgecolor="none"))

    # the top cell's own signal wiring
    for layer, (name, colour) in WIRES.items():
        for x, y, width, height in boxes(db.Region(top.shapes(layout.layer(*layer))), dbu):
            axes.add_patch(Rectangle((x, y), width, height, facecolor=colour, edgecolor="none"))

    # pins at the edge, with the labels of a crowded edge spread apart on leader lines
    # Inner labels, which name nets for the benches' probes, are not pins and are left out.
    pins = []
    for layer, metal in PIN_TEXTS.items():
        for shape in top.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                point = shape.text.trans.disp
                x, y = point.x * dbu, point.y * dbu
                if min(x - outline.left, outline.right - x, y - outline.bottom, outline.top - y) < 5:
                    pins.append((shape.text_string, metal, x, y))
    right = sorted((pin for pin in pins if pin[2] > outline.right - 1), key=lambda pin: pin[3])
    spread = 6.0
    middle = sum(pin[3] for pin in right) / len(right) if right else 0
    placed = {pin[0]: middle + (index - (len(right) - 1) / 2) * spread for index, pin in enumerate(right)}
    for name, metal, x, y in pins:
        axes.plot([x], [y], marker="o", markersize=3, color="black")
        if name in placed:
            axes.plot([x, x + 6, x + 12], [y, placed[name], placed[name]], color="black", linewidth=0.5)
            axes.text(x + 13, placed[name], f"{name} ({metal})", ha="left", va="center", fontsize=8)
        elif x < outline.left + 1:
            axes.text(x - 1.5, y, f"{name} ({metal})", ha="right", va="center", fontsize=8)
        else:
            axes.text(x, y + 2.5, f"{name} ({metal})", ha="center", va="bottom", fontsize=8)

    axes.set_xlim(outline.left - 40, outline.right + 50)
    axes.set_ylim(outline.bottom - 8, outline.top + 10)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell_name} floorplan, {outline.width():.1f} x {outline.height():.1f} um: "
                   "straps on TopMetal1 (vdd red, vss blue), wiring on Metal4 and Metal5, MIM hatched",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    stamp(png, f"generated by scripts/floorplan_png.py from {os.path.basename(gds)}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    arguments = parser.parse_args()
    if not os.path.isfile(arguments.gds):
        raise SystemExit(f"no GDS at {arguments.gds}")
    draw(arguments.gds, arguments.png)
