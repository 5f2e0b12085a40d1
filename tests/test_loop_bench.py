"""Opening the two loops in a flat and in a hierarchical netlist of the top level."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import loop_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

PORTS = "vdd vss en vbn vcn vbp vcp vabn vabp iref"

FLAT = f"""* flat
.subckt biasgen {PORTS}
X0 xreference_s4 vpg vng vdd sg13_lv_pmos w=10u l=1u
X1 vng vpg xreference_s4 vdd sg13_lv_pmos w=10u l=1u
X2 xreference_s5 vpg iref vdd sg13_lv_pmos w=10u l=1u
X3 vng vng vss vss sg13_lv_nmos w=10u l=4u
X4 xcascode_fdrain ntop vbnl vss sg13_lv_nmos w=8u l=2u
X5 xcascode_bdrain ntop vbn vss sg13_lv_nmos w=8u l=2u
X6 vbnl vpg vss vss sg13_lv_nmos w=1u l=1u
C0 vpg vss 1f
.ends biasgen
"""

HIERARCHICAL = f"""* hierarchical
.subckt biasgen {PORTS}
xreference vdd vss on off vpg vpg vng iref bmr
xcascode vdd vss on off vpg vbn vcn vbp vcp ntop ntop vbnl casgen
.ends biasgen
.subckt bmr vdd vss on off vpg vpm vng iref
.ends bmr
.subckt casgen vdd vss on off vpg vbn vcn vbp vcp ntop nshift vbnl
.ends casgen
"""


def opened_body(text):
    blocks = loop_bench.subcircuits(text)
    return {name: (ports, body) for name, ports, body in blocks}["biasgen_open"]


def test_flat_gates_moved_by_their_terminals():
    text, style = loop_bench.open_loops(FLAT)
    assert style == "flat"
    ports, body = opened_body(text)
    assert ports == PORTS.split() + ["vpg", "vpm", "ntop", "nshift"]
    lines = {line.split()[0]: line.split() for line in body if line.strip()}
    assert lines["X0"][2] == "vpm" and lines["X1"][2] == "vpm"
    assert lines["X2"][2] == "vpg"
    assert lines["X4"][2] == "nshift"
    assert lines["X5"][2] == "ntop"
    assert lines["X6"][2] == "vpg"
    assert lines["C0"][1] == "vpg"


def test_original_kept():
    text, _ = loop_bench.open_loops(FLAT)
    names = [name for name, _, _ in loop_bench.subcircuits(text)]
    assert names == ["biasgen", "biasgen_open"]


def test_hierarchical_pins_moved():
    text, style = loop_bench.open_loops(HIERARCHICAL)
    assert style == "hierarchical"
    _, body = opened_body(text)
    lines = {line.split()[0]: line.split() for line in body if line.strip()}
    assert lines["xreference"][5:7] == ["vpg", "vpm"]
    assert lines["xcascode"][10:12] == ["ntop", "nshift"]


def test_missing_follower_fails():
    text = FLAT.replace("X4 xcascode_fdrain ntop vbnl", "X4 xcascode_fdrain ntop xcascode_other")
    with pytest.raises(MeasureError, match="nshift"):
        loop_bench.open_loops(text)


def test_missing_mirror_fails():
    text = FLAT.replace(" vpg vng vdd", " vpg xreference_other vdd").replace("vng vpg xreference_s4", "vout vpg xreference_s4")
    with pytest.raises(MeasureError, match="vpm"):
        loop_bench.open_loops(text)


def test_no_top_level_fails():
    with pytest.raises(MeasureError, match="biasgen"):
        loop_bench.open_loops(FLAT.replace("biasgen", "other"))


def test_unterminated_subcircuit_fails():
    with pytest.raises(MeasureError, match="no .ends"):
        loop_bench.open_loops(FLAT.replace(".ends biasgen", ""))


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_deck_takes_the_row_parameters():
    deck = loop_bench.deck(ROOT, "header.spice", "opened.spice", "flat", {"receivers": "4", "cline": "4"})
    assert ".param receivers=4 cline=4" in deck
    assert "xdut.xreference_sr" in deck and "xdut.xreference.sr" not in deck
    assert deck.splitlines()[1] == ".include header.spice"


def test_deck_refuses_an_unknown_parameter():
    with pytest.raises(MeasureError, match="nokit"):
        loop_bench.deck(ROOT, "header.spice", "opened.spice", "flat", {"nokit": "1"})
