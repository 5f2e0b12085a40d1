#!/usr/bin/env python3
"""Opens the macro's two loops in the netlist that sign-off simulates and runs benches/loop.sp on it.

The reference loop is broken at the gate of the PMOS mirror device that feeds vng (vpm apart
from vpg), and the vbnl loop at the gate of the level-shift follower whose source is vbnl
(nshift apart from ntop). In the flat extraction of the top cell these devices are found by
their terminals; in the schematic the leaf instances' vpm and nshift pins are moved instead.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError  # noqa: E402
from model_bench import environment, run_ngspice  # noqa: E402

OPEN_NAME = "biasgen_open"
BREAKS = (
    # (new gate, old gate, device type, a channel terminal that identifies the device)
    ("vpm", "vpg", "sg13_lv_pmos", "vng"),
    ("nshift", "ntop", "sg13_lv_nmos", "vbnl"),
)
RESISTOR_NODE = {"flat": "xdut.xreference_sr", "hierarchical": "xdut.xreference.sr"}


def subcircuits(text):
    """Each .subckt block as (name, ports, body lines), in order."""
    blocks, current = [], None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            if current:
                current[2].append(line)
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = (fields[1], fields[2:], [])
        elif keyword == ".ends" and current:
            blocks.append(current)
            current = None
        elif current:
            current[2].append(line)
    if current:
        raise MeasureError(f"subcircuit {current[0]} has no .ends")
    return blocks


def open_flat(body):
    """Moves the identifying devices' gates; returns the new body and the count for each break."""
    counts = {new: 0 for new, *_ in BREAKS}
    lines = []
    for line in body:
        fields = line.split()
        if fields and fields[0][0].upper() in "XM" and len(fields) >= 6:
            drain, gate, source, model = fields[1], fields[2], fields[3], fields[5]
            for new, old, device, terminal in BREAKS:
                if model == device and gate == old and terminal in (drain, source):
                    fields[2] = new
                    counts[new] += 1
                    line = " ".join(fields)
        lines.append(line)
    return lines, counts


def open_hierarchical(body, ports_of):
    """Moves the leaf instances' vpm and nshift pins off the nets that they share with vpg and ntop."""
    counts = {new: 0 for new, *_ in BREAKS}
    lines = []
    for line in body:
        fields = line.split()
        if fields and fields[0][0].upper() == "X":
            cell = fields[-1]
            ports = ports_of.get(cell, [])
            if len(ports) == len(fields) - 2:
                for new, old, *_ in BREAKS:
                    if new in ports and fields[1 + ports.index(new)] == old:
                        fields[1 + ports.index(new)] = new
                        counts[new] += 1
                line = " ".join(fields)
        lines.append(line)
    return lines, counts


def open_loops(text):
    """The netlist with biasgen copied as biasgen_open, whose ports end in vpg vpm ntop nshift."""
    blocks = subcircuits(text)
    ports_of = {name: ports for name, ports, _ in blocks}
    found = [block for block in blocks if block[0] == "biasgen"]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} subcircuits named biasgen in the netlist")
    _, ports, body = found[0]
    if any(line.split() and line.split()[0][0].upper() == "X" and line.split()[-1] in ports_of
           for line in body):
        style = "hierarchical"
        opened, counts = open_hierarchical(body, ports_of)
    else:
        style = "flat"
        opened, counts = open_flat(body)
    for new, count in counts.items():
        if count == 0:
            raise MeasureError(f"no device or pin found to open the loop at {new}")
    header = f".subckt {OPEN_NAME} {' '.join(ports)} vpg vpm ntop nshift"
    return "\n".join([text, "", header, *opened, f".ends {OPEN_NAME}", ""]), style


def deck(root, header, opened, style, parameters):
    with open(os.path.join(root, "benches", "loop.sp")) as stream:
        body = stream.read().replace("$ROOT", root)
    body = body.replace(RESISTOR_NODE["hierarchical"], RESISTOR_NODE[style])
    for name, value in parameters.items():
        body, count = re.subn(rf"^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", body, flags=re.MULTILINE)
        if count != 1:
            raise MeasureError(f"benches/loop.sp sets no parameter {name}")
    title, rest = body.split("\n", 1)
    return f"{title}\n.include {header}\n.include {opened}\n{rest}"


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    with open(netlist) as stream:
        text, style = open_loops(stream.read())
    opened = os.path.join(folder, "opened.spice")
    with open(opened, "w") as stream:
        stream.write(text)
    parameters = {}
    for name in ("receivers", "cline"):
        for key in (f"SIGNOFF_{name.upper()}", f"SIGNOFF_{name}"):
            if key in os.environ:
                parameters[name] = os.environ[key]
    path = os.path.join(folder, "loop.sp")
    with open(path, "w") as stream:
        stream.write(deck(root, header, opened, style, parameters))
    output = run_ngspice(path, folder)
    print(f"# loops opened in the {style} netlist")
    for line in output.splitlines():
        if re.match(r"^[a-z_]+ = -?[0-9.]+(e[-+]?[0-9]+)?$", line.strip()):
            print(line.strip())


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"loop_bench: {error}", file=sys.stderr)
        sys.exit(1)
