"""Shapes just inside and just outside the two layout rules, and layouts that cannot be read."""

import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "layout_rules.py")
CASES = os.path.join(ROOT, "tests", "cases")


def write_gds(path, boxes):
    """boxes: (layer, datatype, left, bottom, right, top) in um, all in one cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, datatype, left, bottom, right, upper in boxes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(left, bottom, right, upper))
    layout.write(str(path))
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, SCRIPT, str(path), *options], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


def finger_with_tie(gap):
    """A 1 um wide N+ finger running from a substrate tie to gap um away from it."""
    return [
        (1, 0, -2.0, 0.0, 0.0, 1.0), (14, 0, -2.0, 0.0, 0.0, 1.0),
        (1, 0, 0.3, 0.0, gap, 1.0),
    ]


@pytest.mark.parametrize("gap, inside", [(19.9, True), (20.1, False)])
def test_tie_distance_at_the_limit(tmp_path, gap, inside):
    code, figures = run(write_gds(tmp_path / "tie.gds", finger_with_tie(gap)))
    assert code == 0
    assert figures["tie_distance_um"] == pytest.approx(gap, abs=0.02)
    assert (figures["tie_distance_um"] <= 20) == inside


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    boxes = [(1, 0, 0.0, 0.0, 40.0, 1.0), (31, 0, -1.0, -1.0, 41.0, 2.0)]
    code, figures = run(write_gds(tmp_path / "well.gds", boxes))
    assert code == 0
    assert figures["tie_distance_um"] == 0


def test_nplus_without_any_tie_fails(tmp_path):
    code, _ = run(write_gds(tmp_path / "untied.gds", [(1, 0, 0.0, 0.0, 5.0, 1.0)]))
    assert code != 0


def two_lines(layer, width, space, run_length, other_width=0.2):
    """A wide line and a narrow neighbour beside it over run_length um."""
    return [
        (layer, 0, 0.0, 0.0, run_length, width),
        (layer, 0, 0.0, width + space, run_length, width + space + other_width),
    ]


@pytest.mark.parametrize("layer, width, space, run_length, other_width, violations", [
    (8, 0.31, 0.21, 2.0, 0.2, 1),
    (8, 0.31, 0.23, 2.0, 0.2, 0),
    (8, 0.29, 0.21, 2.0, 0.2, 0),
    (8, 0.31, 0.21, 0.9, 0.2, 0),
    (10, 0.40, 0.23, 2.0, 0.2, 1),
    (10, 0.40, 0.25, 2.0, 0.2, 0),
    (67, 0.38, 0.23, 2.0, 0.2, 0),
    (30, 10.5, 0.59, 11.0, 0.2, 1),
    (30, 10.5, 0.61, 11.0, 0.2, 0),
    (8, 10.5, 0.59, 9.0, 0.2, 0),
    (134, 5.5, 4.9, 51.0, 2.0, 1),
    (134, 5.5, 5.1, 51.0, 2.0, 0),
    (134, 5.5, 4.9, 49.0, 2.0, 0),
])
def test_wide_metal_spacing(tmp_path, layer, width, space, run_length, other_width, violations):
    boxes = two_lines(layer, width, space, run_length, other_width)
    code, figures = run(write_gds(tmp_path / "metal.gds", boxes))
    assert code == 0
    assert figures["wide_spacing_violations"] == violations


def test_missing_layout_fails(tmp_path):
    code, figures = run(tmp_path / "absent.gds")
    assert code != 0 and not figures


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    shutil.copy(os.path.join(CASES, "garbled.txt"), path)
    code, figures = run(path)
    assert code != 0 and not figures


def test_truncated_layout_fails(tmp_path):
    path = write_gds(tmp_path / "whole.gds", finger_with_tie(10.0))
    data = path.read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[:len(data) // 2])
    code, figures = run(cut)
    assert code != 0 and not figures


def test_netlist_with_the_cell_passes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt top a b\n.ends\n")
    code, figures = run(write_gds(tmp_path / "tie.gds", finger_with_tie(10.0)), "--netlist", str(netlist))
    assert code == 0 and figures["tie_distance_um"] < 20


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt other a b\n.ends\n")
    code, figures = run(write_gds(tmp_path / "tie.gds", finger_with_tie(10.0)), "--netlist", str(netlist))
    assert code != 0 and not figures


def test_missing_netlist_fails(tmp_path):
    code, figures = run(write_gds(tmp_path / "tie.gds", finger_with_tie(10.0)), "--netlist", str(tmp_path / "absent.spice"))
    assert code != 0 and not figures
