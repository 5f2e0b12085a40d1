"""The Verilog stub and the xschem symbol against the pins of spice/biasgen.sp."""

import itertools
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SUBCIRCUIT = os.path.join(ROOT, "spice", "biasgen.sp")
STUB = os.path.join(ROOT, "verilog", "biasgen.v")
SYMBOL = os.path.join(ROOT, "xschem", "biasgen.sym")
XSCHEMRC = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")

SUPPLIES = ("vdd", "vss")
DIRECTIONS = {"vdd": "inout", "vss": "inout", "en": "in", "stby": "in"}
VERILOG_DIRECTIONS = {"in": "input", "out": "output", "inout": "inout"}


def direction(pin):
    return DIRECTIONS.get(pin, "out")


def subcircuit_pins():
    with open(SUBCIRCUIT) as handle:
        lines = handle.read().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", "biasgen"]:
            pins = words[2:]
            for more in itertools.takewhile(lambda text: text.startswith("+"), lines[index + 1:]):
                pins += more[1:].split()
            return pins
    pytest.fail(f"no .subckt biasgen line in {SUBCIRCUIT}")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


# Verilog stub

def stub_ports(tmp_path, *defines):
    """(direction, name) of each port of the stub after iverilog's preprocessor."""
    text_path = tmp_path / "stub.v"
    result = subprocess.run([tool("iverilog"), "-E", *defines, "-o", str(text_path), STUB],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text_path.read_text(), flags=re.S)
    module = re.search(r"\(\*\s*blackbox\s*\*\)\s*module\s+biasgen\s*\((.*?)\);(.*?)endmodule", text, re.S)
    assert module, "no (* blackbox *) module biasgen in the stub"
    header, body = module.groups()
    assert body.strip() == "", "the stub has a body"
    return re.findall(r"\b(input|output|inout)\s+(?:wire\s+)?(\w+)", header)


@pytest.mark.parametrize("defines", [(), ("-DUSE_POWER_PINS",)])
def test_stub_ports_follow_the_subcircuit(tmp_path, defines):
    pins = subcircuit_pins()
    if not defines:
        pins = [pin for pin in pins if pin not in SUPPLIES]
    assert stub_ports(tmp_path, *defines) == [(VERILOG_DIRECTIONS[direction(pin)], pin) for pin in pins]


def top_level(tmp_path, powered):
    """The case's top level, or the same with its USE_POWER_PINS guards dropped, so that it
    connects vdd and vss whatever the define."""
    case = os.path.join(CASES, "biasgen_top.v")
    if not powered:
        return case
    with open(case) as handle:
        text = handle.read()
    lines = [line for line in text.splitlines(keepends=True)
             if line.strip() not in ("`ifdef USE_POWER_PINS", "`endif")]
    assert len(lines) == len(text.splitlines()) - 4, "the case no longer guards its supplies in two places"
    path = tmp_path / "biasgen_top_powered.v"
    path.write_text("".join(lines))
    return str(path)


# The powered top level connects vdd and vss whatever the define, so it needs USE_POWER_PINS.
@pytest.mark.parametrize("powered, defines, compiles", [
    (False, (), True),
    (False, ("-DUSE_POWER_PINS",), True),
    (True, ("-DUSE_POWER_PINS",), True),
    (True, (), False),
])
def test_stub_in_a_top_level(tmp_path, powered, defines, compiles):
    command = [tool("iverilog"), "-g2012", *defines, "-o", str(tmp_path / "top.vvp"), "-s", "biasgen_top",
               STUB, top_level(tmp_path, powered)]
    result = subprocess.run(command, capture_output=True, text=True)
    if compiles:
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode != 0
        assert "vdd" in result.stderr and "is not a port" in result.stderr, result.stderr


# xschem symbol

def symbol_pins(path):
    """(name, dir) of each pin box, in file order."""
    pins = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("B 5 "):
                attributes = dict(re.findall(r"(\w+)=([^\s}]+)", line[line.index("{"):]))
                pins.append((attributes.get("name"), attributes.get("dir")))
    return pins


def netlist(tmp_path, library):
    """Netlist of the case schematic with biasgen.sym taken from library."""
    assert os.path.isfile(XSCHEMRC), f"no xschemrc at {XSCHEMRC}"
    os.makedirs(os.environ.get("HOME", "") + "/.xschem", exist_ok=True)
    out = tmp_path / "netlist"
    out.mkdir()

    # The kit's xschemrc sources files of the kit that PDK names, so a PDK left set for
    # another kit stops the rc file halfway with a Tcl error.
    environment = dict(os.environ, PDK="ihp-sg13g2", XSCHEM_USER_LIBRARY_PATH=str(library))
    command = [tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", XSCHEMRC, "--tcl", "set undo_type memory",
               "-o", str(out), "-N", "placed.spice", os.path.join(CASES, "biasgen_placed.sch")]
    result = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    return (out / "placed.spice").read_text()


def misplaced(text, pins):
    """Pins of the xbias line that do not carry their own net (chip_PIN) in the .subckt order."""
    lines = [line.split() for line in text.splitlines() if line.startswith("xbias ")]
    assert len(lines) == 1, f"expected one xbias line in\n{text}"
    words = lines[0]
    assert words[-1] == "biasgen", words
    nets = words[1:-1]
    return [pin for pin, net in itertools.zip_longest(pins, nets) if net != f"chip_{pin}"]


def test_symbol_pins_follow_the_subcircuit():
    assert symbol_pins(SYMBOL) == [(pin, direction(pin)) for pin in subcircuit_pins()]


def test_placed_symbol_netlists_in_subcircuit_order(tmp_path):
    text = netlist(tmp_path, os.path.dirname(SYMBOL))
    assert misplaced(text, subcircuit_pins()) == []
    assert f".include {os.path.realpath(SUBCIRCUIT)}" in text.splitlines()
    assert not any(line.split()[:2] == [".subckt", "biasgen"] for line in text.splitlines())


def test_swapped_pins_are_caught(tmp_path):
    library = tmp_path / "library"
    library.mkdir()
    with open(SYMBOL) as handle:
        lines = handle.read().splitlines(keepends=True)
    boxes = [index for index, line in enumerate(lines) if line.startswith("B 5 ")]
    first, last = boxes[0], boxes[-1]
    lines[first], lines[last] = lines[last], lines[first]
    (library / "biasgen.sym").write_text("".join(lines))

    pins = subcircuit_pins()
    assert misplaced(netlist(tmp_path, library), pins) == [pins[0], pins[-1]]


# LEF, built by make views

LEF = os.path.join(ROOT, "build", "lef", "biasgen.lef")
LEF_DIRECTIONS = {"in": "INPUT", "out": "OUTPUT"}
LEF_USES = {"vdd": "POWER", "vss": "GROUND"}


def lef_pins(text):
    """(name, direction or None, use or None, layers) of each PIN block, in file order."""
    pins = []
    for name, body in re.findall(r"^\s*PIN\s+(\w+)\s*\n(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        direction = re.search(r"DIRECTION\s+(\w+)\s*;", body)
        use = re.search(r"USE\s+(\w+)\s*;", body)
        layers = re.findall(r"LAYER\s+(\w+)\s*;", body)
        pins.append((name, direction and direction.group(1), use and use.group(1), layers))
    return pins


def expected_lef_pin(pin):
    if pin in LEF_USES:
        return pin, None, LEF_USES[pin]
    return pin, LEF_DIRECTIONS[direction(pin)], None


def test_lef_pins_follow_the_subcircuit():
    assert os.path.isfile(LEF), f"{LEF} is missing, run make views"
    with open(LEF) as handle:
        pins = lef_pins(handle.read())
    assert [pin[:3] for pin in pins] == [expected_lef_pin(pin) for pin in subcircuit_pins()]
    assert all(layers for *_, layers in pins), "a pin without a shape"


def test_lef_reader_sees_a_missing_pin():
    text = "MACRO biasgen\n  PIN en\n    DIRECTION INPUT ;\n    PORT\n      LAYER Metal2 ;\n    END\n  END en\nEND biasgen\n"
    assert lef_pins(text) == [("en", "INPUT", None, ["Metal2"])]
    assert [pin[:3] for pin in lef_pins(text)] != [expected_lef_pin(pin) for pin in subcircuit_pins()]
