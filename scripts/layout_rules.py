#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and spacing beside wide metal, measured on a drawn cell's GDS."""

import argparse
import os
import sys

import klayout.db as db

# GDS layers of the kit
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

# spacing beside wide metal: (metals, width above, run above, space), in um
WIDE_SPACING = [
    (["Metal1"], 0.3, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]

TIE_STEP_UM = 0.5
RESOLUTION_UM = 0.01
DISTANCE_LIMIT_UM = 1000.0


class LayoutError(Exception):
    """The layout cannot be measured."""


def read_top(path, cell_name):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read: {error}") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise LayoutError(f"{path}: no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, name one")
    return layout, tops[0]


def check_netlist(path, cell_name):
    """The simulated netlist must hold this layout's own cell, or the figures belong to another circuit."""
    try:
        with open(path) as handle:
            lines = handle.read().lower().splitlines()
    except OSError as error:
        raise LayoutError(f"{path}: cannot read the netlist: {error}") from None
    wanted = cell_name.lower()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0] == ".subckt" and words[1] == wanted:
            return
    raise LayoutError(f"{path}: no subcircuit {cell_name}, so this layout is not the one simulated")


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def grow(shapes, microns, dbu):
    """Grow by steps of at most TIE_STEP_UM with cut corners, so the front stays near a circle."""
    grown = shapes.dup()
    left = microns
    while left > 1e-9:
        step = min(TIE_STEP_UM, left)
        grown = grown.sized(round(step / dbu), round(step / dbu), 1)
        left -= step
    return grown


def tie_distance(layout, top):
    """Largest distance from N+ active outside an N-well to a P+ substrate tie, in um."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    pwell = db.Region(top.bbox()).sized(1) - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)
    n_active = ((activ - psd - region(layout, top, NSD_BLOCK)) & pwell).merged()
    ties = (activ & psd & pwell).merged()
    if n_active.is_empty():
        return 0.0
    if ties.is_empty():
        raise LayoutError("N+ active outside an N-well, and no substrate tie at all")

    # coarse steps until every N+ point is reached, then halve the last step
    reached = 0.0
    front = ties
    while not (n_active - front).is_empty():
        if reached > DISTANCE_LIMIT_UM:
            raise LayoutError(f"N+ active more than {DISTANCE_LIMIT_UM:g} um from any tie")
        inner = front
        front = grow(front, TIE_STEP_UM, dbu)
        reached += TIE_STEP_UM
    low, high = reached - TIE_STEP_UM, reached
    if low < 0:
        return 0.0
    while high - low > RESOLUTION_UM:
        middle = (low + high) / 2
        if (n_active - grow(inner, middle - (reached - TIE_STEP_UM), dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


def wide_spacing_violations(layout, top):
    """Spacing errors beside wide metal, counted as edge pairs, with their rule for the log."""
    dbu = layout.dbu
    found = []
    for metals, width, run, space in WIDE_SPACING:
        for metal in metals:
            shapes = region(layout, top, METALS[metal])
            if shapes.is_empty():
                continue
            half = round(width / 2 / dbu)
            wide = shapes.sized(-half).sized(half)
            if wide.is_empty():
                continue
            pairs = shapes.separation_check(wide, round(space / dbu), False, db.Region.Euclidian,
                                            None, round(run / dbu) + 1, None)
            for pair in pairs.each():
                found.append((metal, width, space, pair.bbox().transformed(db.CplxTrans(dbu))))
    return found


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only one)")
    parser.add_argument("--netlist", help="simulated netlist, which must hold the top cell")
    options = parser.parse_args(arguments)
    try:
        layout, top = read_top(options.gds, options.cell)
        if options.netlist:
            check_netlist(options.netlist, top.name)
        distance = tie_distance(layout, top)
        violations = wide_spacing_violations(layout, top)
    except LayoutError as error:
        print(f"layout_rules.py: {error}", file=sys.stderr)
        return 1
    for metal, width, space, box in violations:
        print(f"# {metal} under {space:g} um beside a line wider than {width:g} um at {box}")
    print(f"tie_distance_um = {distance:.3f}")
    print(f"wide_spacing_violations = {len(violations)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
