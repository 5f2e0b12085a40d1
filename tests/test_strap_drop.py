"""Straps of known size, the worst pair in either order, and inputs that the drop script refuses."""

import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "strap_drop.py")
RULES = """
variants (),(lvs)
 resist (allm6)/metal6            18
variants (hrhc),(hrlc)
 resist (allm1)/metal1           135
 resist (allm2)/metal2           103
 resist (allm3)/metal3           103
 resist (allm4)/metal4           103
 resist (allm5)/metal5           103
 resist (allm6)/metal6            21
 contact via1          20000
 contact via2          20000
 contact via3          20000
 contact via4          20000
 contact via5           4000
"""
LAYER = {"M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0),
         "TM1": (126, 0)}


def write_layout(path, cells, straps):
    """cells: name -> x of a cell with Metal3 pads at y 0 and 20; straps: label -> (bar, taps)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("biasgen")
    for name, x in cells.items():
        child = layout.create_cell(name)
        for y in (0, 20):
            child.shapes(layout.layer(*LAYER["M3"])).insert(db.DBox(-1, y - 1, 1, y + 1))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, 0))))
    for label, (bar, taps) in straps.items():
        top.shapes(layout.layer(*LAYER["TM1"])).insert(db.DBox(*bar))
        top.shapes(layout.layer(126, 25)).insert(db.DText(label, db.DTrans(db.DVector(bar[0] + 0.5, bar[1] + 0.5))))
        for x, y in taps:
            for name, half in (("V3", 0.095), ("M4", 0.3), ("V4", 0.095), ("M5", 0.4), ("TV1", 0.21)):
                top.shapes(layout.layer(*LAYER[name])).insert(db.DBox(x - half, y - half, x + half, y + half))
    layout.write(str(path))
    return path


def run(gds, rules, *options):
    result = subprocess.run([sys.executable, SCRIPT, str(gds), "--rules", str(rules), *options],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures, result.stderr


@pytest.fixture
def rules(tmp_path):
    path = tmp_path / "rules.tech"
    path.write_text(RULES)
    return path


def three_cells(tmp_path, vss_height=2.0):
    cells = {"left": 5, "middle": 50, "right": 95}
    taps = [5, 50, 95]
    straps = {
        "vdd": ((0, -2, 100, 2), [(x, 0) for x in taps]),
        "vss": ((0, 20 - vss_height / 2, 100, 20 + vss_height / 2), [(x, 20) for x in taps]),
    }
    return write_layout(tmp_path / "three.gds", cells, straps)


def test_bars_of_known_size(tmp_path, rules):
    """90 um of a 4 um bar is 22.5 squares of 21 mohm (94.5 uV at 200 uA), of a 2 um bar 45 (189 uV)."""
    code, figures, error = run(three_cells(tmp_path), rules, "--mirrors", "left", "middle", "right")
    assert code == 0, error
    assert figures["vdd_strap_drop_uv"] == pytest.approx(94.5, rel=0.01)
    assert figures["vss_strap_drop_uv"] == pytest.approx(189.0, rel=0.01)
    assert figures["strap_drop_uv"] == pytest.approx(189.0, rel=0.01)


def test_full_current_scales_the_drop(tmp_path, rules):
    code, figures, _ = run(three_cells(tmp_path), rules, "--mirrors", "left", "right", "--current", "100e-6")
    assert code == 0
    assert figures["vdd_strap_drop_uv"] == pytest.approx(47.25, rel=0.01)


@pytest.mark.parametrize("order", [("left", "middle", "right"), ("right", "middle", "left"),
                                   ("middle", "right", "left")])
def test_worst_pair_in_any_order(tmp_path, rules, order):
    code, figures, _ = run(three_cells(tmp_path, vss_height=4.0), rules, "--mirrors", *order)
    assert code == 0
    assert figures["vdd_strap_drop_uv"] == pytest.approx(94.5, rel=0.01)


def test_near_pair_only(tmp_path, rules):
    code, figures, _ = run(three_cells(tmp_path), rules, "--mirrors", "left", "middle")
    assert code == 0
    assert figures["vdd_strap_drop_uv"] == pytest.approx(94.5 / 2, rel=0.02)


def test_stacks_in_parallel(tmp_path, rules):
    """One cut on each of via3, via4 and TopVia1: 20 + 20 + 4 ohm."""
    code, figures, _ = run(three_cells(tmp_path), rules, "--mirrors", "left", "right")
    assert code == 0
    assert figures["tap_stack_ohm"] == pytest.approx(44.0, rel=0.01)


def test_missing_supply_label(tmp_path, rules):
    gds = write_layout(tmp_path / "novss.gds", {"left": 5, "right": 95},
                       {"vdd": ((0, -2, 100, 2), [(5, 0), (95, 0)])})
    code, _, error = run(gds, rules, "--mirrors", "left", "right")
    assert code != 0 and "vss" in error


def test_tap_on_no_cell(tmp_path, rules):
    gds = write_layout(tmp_path / "stray.gds", {"left": 5, "right": 95}, {
        "vdd": ((0, -2, 100, 2), [(5, 0), (95, 0), (50, 0)]),
        "vss": ((0, 18, 100, 22), [(5, 20), (95, 20)]),
    })
    code, _, error = run(gds, rules, "--mirrors", "left", "right")
    assert code != 0 and "lands on 0 cells" in error


def test_mirror_cell_without_tap(tmp_path, rules):
    code, _, error = run(three_cells(tmp_path), rules, "--mirrors", "left", "nokit_cell")
    assert code != 0 and "no tap" in error


def test_rules_without_high_end_values(tmp_path):
    rules = tmp_path / "typical.tech"
    rules.write_text("variants (),(lvs)\n resist (allm6)/metal6 18\n")
    code, _, error = run(three_cells(tmp_path), rules)
    assert code != 0 and "no high-end resistance" in error


def test_missing_layout(tmp_path, rules):
    code, _, _ = run(tmp_path / "none.gds", rules)
    assert code != 0


def test_garbled_layout(tmp_path, rules):
    path = tmp_path / "garbled.gds"
    path.write_bytes(open(os.path.join(ROOT, "tests", "cases", "garbled.txt"), "rb").read())
    code, _, _ = run(path, rules)
    assert code != 0


def test_netlist_of_this_cell(tmp_path, rules):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt biasgen vdd vss\n.ends biasgen\n")
    code, _, error = run(three_cells(tmp_path), rules, "--mirrors", "left", "right", "--netlist", str(netlist))
    assert code == 0, error


def test_netlist_of_another_cell(tmp_path, rules):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt nokit_top vdd vss\n.ends nokit_top\n")
    code, _, error = run(three_cells(tmp_path), rules, "--mirrors", "left", "right", "--netlist", str(netlist))
    assert code != 0 and "no subcircuit biasgen" in error
