#!/usr/bin/env python3
"""Power-down current of every device of biasgen at fast_hot, from a transient with en low."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
CORNER = {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp": 85, "vdd": 1.32}


def cells():
    """Instance and cell of each leaf cell in the top level."""
    with open(os.path.join(ROOT, "spice", "biasgen.sp")) as stream:
        return dict(re.findall(r"^(x\S+) .* (\w+)$", stream.read(), re.MULTILINE))


def devices(netlist):
    with open(netlist) as stream:
        for line in stream:
            match = re.match(r"^(X\S+) .* (sg13_lv_[np]mos) ", line, re.IGNORECASE)
            if match:
                yield match.group(1).lower(), match.group(2).lower()


def deck(paths, instances):
    lines = [
        "* biasgen power-down current by device",
        f".lib cornerMOSlv.lib {CORNER['mos']}",
        f".lib cornerRES.lib {CORNER['res']}",
        f".lib cornerCAP.lib {CORNER['cap']}",
        f".temp {CORNER['temp']}",
        f".param vdd={CORNER['vdd']}",
        ".option method=gear reltol=1e-4",
    ]
    lines += [f".include {os.path.join(ROOT, 'build', 'xschem', cell + '.spice')}" for cell in instances.values()]
    lines += [f".include {os.path.join(ROOT, *path)}" for path in (
        ("spice", "biasgen.sp"), ("benches", "loads", "loads.sp"), ("benches", "loads", "classab_stage.sp"),
        ("benches", "harness.sp"))]
    lines += ["vdd vdd 0 {vdd}", "ven en_src 0 0", "vstby stby_src 0 0", ".control", "set num_threads=1", "tran 10n 20u"]
    lines += [f"print @{path}[ids]" for path in paths]
    lines += ["print -i(vdd)[length(time)-1]", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = os.path.join(ROOT, "build", "records", "branches")
    os.makedirs(folder, exist_ok=True)
    instances = cells()
    paths = []
    for instance, cell in instances.items():
        netlist = os.path.join(ROOT, "build", "xschem", cell + ".spice")
        for name, model in devices(netlist):
            paths.append(f"n.xdut.{instance}.{name}.n{model}")
    with open(os.path.join(folder, "branches.sp"), "w") as stream:
        stream.write(deck(paths, instances))
    with open(os.path.join(MODELS, ".spiceinit")) as source, open(os.path.join(folder, ".spiceinit"), "w") as target:
        target.write(source.read())
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "branches.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, check=False)
    values = dict(re.findall(r"^(\S+)\s*=\s*(\S+)$", done.stdout, re.MULTILINE))
    total = [value for name, value in values.items() if name.startswith("-i(vdd)")]
    if done.returncode != 0 or not total or len(values) != len(paths) + 1:
        sys.stderr.write(done.stdout[-2000:] + done.stderr[-2000:])
        print("branches.py: the power-down run failed or printed too few currents", file=sys.stderr)
        return 1
    rows = []
    for path in paths:
        key = next(name for name in values if name.startswith(f"@{path}[ids]"))
        rows.append((abs(float(values[key])) * 1e9, path.split(".")[2], path.split(".")[3]))
    print(f"power-down current at fast_hot (ff, 85 C, {CORNER['vdd']} V, bcs), en low, after 20 us")
    print(f"{'cell':<12}{'device':<10}{'current (nA)':>14}")
    for current, instance, name in sorted(rows, reverse=True):
        if current >= 0.1:
            print(f"{instances[instance]:<12}{name:<10}{current:>14.2f}")
    print(f"{'supply':<22}{float(total[0]) * 1e9:>14.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
