"""Largest DC drop along each supply strap of the top cell between the cells that hold mirrors.

The extraction is capacitance only, so the drop is computed here from the drawn shapes. Each
strap is the TopMetal1 under a supply label, and each group of TopVia1 cuts on it is a tap into
the cell whose metal the stack below it lands on. The figure is the strap's own resistance
between the farthest taps of two such cells at the full current. The resistance of each cell's
stacks of cuts is printed beside it. The kit's high-end sheet and cut resistances are read from
its Magic extraction rules.
"""

import argparse
import heapq
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_rules import LayoutError, check_netlist  # noqa: E402

GRID = 0.5
STRAP = (126, 0)
LABELS = (126, 25)
CUTS = {"via5": (125, 0), "via4": (66, 0), "via3": (49, 0), "via2": (29, 0), "via1": (19, 0)}
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0)}
STRAP_METAL = "metal6"
VARIANT = "(hrhc),(hrlc)"
LANDING = {"via1": "metal1", "via2": "metal2", "via3": "metal3", "via4": "metal4", "via5": "metal5"}


def fail(message):
    print(f"strap_drop: {message}", file=sys.stderr)
    sys.exit(1)


def kit_resistances(path):
    """Sheet resistances (ohm per square) and cut resistances (ohm) of the high-end variant."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        fail(f"cannot read the kit's extraction rules: {error}")
    sheet, cut, inside = {}, {}, False
    for line in lines:
        text = line.split("#")[0].strip()
        if text.startswith("variants"):
            inside = text.split(None, 1)[1].replace(" ", "") == VARIANT
            continue
        if not inside or not text:
            continue
        match = re.match(r"resist\s+\(\w+\)/(metal\d)\s+(\d+)$", text)
        if match:
            sheet[match.group(1)] = int(match.group(2)) / 1000
        match = re.match(r"contact\s+(via\d)\s+(\d+)$", text)
        if match:
            cut[match.group(1)] = int(match.group(2)) / 1000
    missing = [name for name in [*METALS, STRAP_METAL] if name not in sheet]
    missing += [name for name in CUTS if name not in cut]
    if missing:
        fail(f"no high-end resistance for {', '.join(missing)} in {path}")
    return sheet, cut


def region(layout, cell, layer):
    return db.Region(cell.shapes(layout.layer(*layer)))


def straps(layout, cell):
    """Each supply label on TopMetal1 with the merged strap under it."""
    strap = region(layout, cell, STRAP).merged()
    found = {}
    for shape in cell.shapes(layout.layer(*LABELS)).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        piece = strap.interacting(probe)
        if piece.is_empty():
            fail(f"label {shape.text_string} is not on the strap metal")
        found[shape.text_string] = piece
    return found


def instance_metal(layout, cell):
    """Each placed cell's shapes on every metal, in the top cell's coordinates."""
    placed = []
    for instance in cell.each_inst():
        shapes = {}
        for name, layer in METALS.items():
            child = db.Region(instance.cell.begin_shapes_rec(layout.layer(*layer)))
            shapes[name] = child.transformed(instance.cplx_trans)
        placed.append((instance.cell.name, shapes))
    return placed


def landing_cell(layout, cell, placed, footprint, counts):
    """The placed cell whose metal the lowest cut of a stack, or a lead from it, lands on."""
    levels = [name for name in ("via1", "via2", "via3", "via4", "via5") if counts[name]]
    metal = LANDING[levels[0]]
    reach = footprint + region(layout, cell, METALS[metal]).merged().interacting(footprint)
    names = sorted({name for name, shapes in placed if shapes[metal].interacting(reach).count()})
    if len(names) != 1:
        where = footprint.bbox().center()
        fail(f"the tap at ({where.x * layout.dbu:.2f}, {where.y * layout.dbu:.2f}) lands on "
             f"{len(names)} cells ({', '.join(names) or 'none'})")
    return names[0]


def taps(layout, cell, strap, sheet, cut):
    """TopVia1 groups under the strap, each with its cell and the resistance of its stack and leads."""
    placed = instance_metal(layout, cell)
    top_cuts = region(layout, cell, CUTS["via5"]) & strap
    groups = top_cuts.sized(int(0.5 / layout.dbu)).merged()
    result = []
    for group in groups.each():
        footprint = db.Region(group).sized(-int(0.5 / layout.dbu))
        box = footprint.bbox()
        counts = {}
        resistance = 0.0
        for name, layer in CUTS.items():
            cuts = region(layout, cell, layer).interacting(footprint)
            counts[name] = cuts.count()
            if cuts.count():
                resistance += cut[name] / cuts.count()
        # leads: the top cell's metal from the stack out to the cell, each piece counted in series,
        # with the current flowing away from the stack
        near = footprint.sized(int(0.5 / layout.dbu))
        for name, layer in METALS.items():
            leads = region(layout, cell, layer).merged().interacting(footprint)
            for piece in (leads - near).each():
                piece_box = piece.bbox()
                beside = piece_box.left >= near.bbox().right or piece_box.right <= near.bbox().left
                if beside:
                    resistance += sheet[name] * piece_box.width() / piece_box.height()
                else:
                    resistance += sheet[name] * piece_box.height() / piece_box.width()
        center = box.center()
        result.append({"x": center.x * layout.dbu, "y": center.y * layout.dbu, "counts": counts,
                       "ohm": resistance, "cell": landing_cell(layout, cell, placed, footprint, counts)})
    return result


def raster(layout, strap):
    """Filled cells of the strap on a square grid, with the strap's width across each cell."""
    box = strap.bbox()
    step = int(GRID / layout.dbu)
    columns = box.width() // step + 1
    rows = box.height() // step + 1
    filled = set()
    for row in range(rows):
        for column in range(columns):
            x = box.left + column * step + step // 2
            y = box.bottom + row * step + step // 2
            if strap.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count():
                filled.add((column, row))
    across_y, across_x = {}, {}
    for column, row in filled:
        if (column, row) in across_y:
            continue
        low = row
        while (column, low - 1) in filled:
            low -= 1
        high = row
        while (column, high + 1) in filled:
            high += 1
        for index in range(low, high + 1):
            across_y[(column, index)] = high - low + 1
    for column, row in filled:
        if (column, row) in across_x:
            continue
        low = column
        while (low - 1, row) in filled:
            low -= 1
        high = column
        while (high + 1, row) in filled:
            high += 1
        for index in range(low, high + 1):
            across_x[(index, row)] = high - low + 1
    return box, step, filled, across_x, across_y


def distances(start, filled, across_x, across_y, rho):
    """Strap resistance from one cell to every other, one square of strap per step."""
    best = {start: 0.0}
    queue = [(0.0, start)]
    while queue:
        ohm, (column, row) = heapq.heappop(queue)
        if ohm > best[(column, row)]:
            continue
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            neighbour = (column + dx, row + dy)
            if neighbour not in filled:
                continue
            width = across_y[(column, row)] if dx else across_x[(column, row)]
            total = ohm + rho / width
            if total < best.get(neighbour, float("inf")):
                best[neighbour] = total
                heapq.heappush(queue, (total, neighbour))
    return best


def strap_drops(layout, cell, strap, sheet, cut, current, mirrors):
    """Taps, each mirror cell's stack resistance (its taps in parallel), and the worst strap drop."""
    found = taps(layout, cell, strap, sheet, cut)
    box, step, filled, across_x, across_y = raster(layout, strap)
    for tap in found:
        column = int((tap["x"] / layout.dbu - box.left) // step)
        row = int((tap["y"] / layout.dbu - box.bottom) // step)
        if (column, row) not in filled:
            fail(f"tap at ({tap['x']:.2f}, {tap['y']:.2f}) is not under the strap")
        tap["node"] = (column, row)
    stacks = {}
    for name in mirrors:
        mine = [tap for tap in found if tap["cell"] == name]
        if not mine:
            fail(f"no tap of the strap lands on {name}")
        stacks[name] = 1 / sum(1 / tap["ohm"] for tap in mine)
    worst = None
    for index, first in enumerate(mirrors):
        for second in mirrors[index + 1:]:
            for tap in (tap for tap in found if tap["cell"] == first):
                reach = distances(tap["node"], filled, across_x, across_y, sheet[STRAP_METAL])
                for other in (other for other in found if other["cell"] == second):
                    if other["node"] not in reach:
                        fail(f"the strap does not join {first} and {second}")
                    ohm = reach[other["node"]]
                    if worst is None or ohm > worst[0]:
                        worst = (ohm, tap, other)
    return found, stacks, worst, current * worst[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell", default="biasgen")
    parser.add_argument("--current", type=float, default=200e-6, help="full current in A")
    default_rules = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "magic",
                                 "ihp-sg13g2-extract.tech")
    parser.add_argument("--rules", default=default_rules)
    parser.add_argument("--netlist", help="simulated netlist, which must hold the top cell")
    parser.add_argument("--mirrors", nargs="+", default=["bmr", "casgen", "abgen"],
                        help="cells whose copies and mirrors must see the same supply")
    arguments = parser.parse_args()

    sheet, cut = kit_resistances(arguments.rules)
    layout = db.Layout()
    try:
        layout.read(arguments.gds)
    except Exception as error:
        fail(f"cannot read {arguments.gds}: {error}")
    cell = layout.cell(arguments.cell)
    if cell is None:
        fail(f"no cell {arguments.cell} in {arguments.gds}")
    if arguments.netlist:
        try:
            check_netlist(arguments.netlist, arguments.cell)
        except LayoutError as error:
            fail(str(error))

    found = straps(layout, cell)
    for name in ("vdd", "vss"):
        if name not in found:
            fail(f"no {name} label on the strap metal")
    largest = 0.0
    stack_largest = 0.0
    for name in ("vdd", "vss"):
        tap_list, stacks, worst, drop = strap_drops(layout, cell, found[name], sheet, cut,
                                                    arguments.current, arguments.mirrors)
        for tap in tap_list:
            counts = " ".join(f"{level}:{count}" for level, count in tap["counts"].items() if count)
            print(f"# {name} tap into {tap['cell']} at ({tap['x']:.2f}, {tap['y']:.2f}): {counts}, "
                  f"{tap['ohm']:.3f} ohm")
        for mirror, ohm in stacks.items():
            print(f"# {name} stacks into {mirror} in parallel: {ohm:.3f} ohm")
            stack_largest = max(stack_largest, ohm)
        ohm, first, second = worst
        print(f"# {name} strap, worst pair {first['cell']} ({first['x']:.2f}, {first['y']:.2f}) to "
              f"{second['cell']} ({second['x']:.2f}, {second['y']:.2f}): {ohm:.4f} ohm")
        print(f"{name}_strap_drop_uv = {drop * 1e6:.2f}")
        largest = max(largest, drop)
    print(f"strap_drop_uv = {largest * 1e6:.2f}")
    print(f"tap_stack_ohm = {stack_largest:.3f}")


if __name__ == "__main__":
    main()
