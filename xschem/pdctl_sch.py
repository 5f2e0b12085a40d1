# Writes pdctl.sch next to this script
import os

NMOS_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PMOS_PINS = {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}
out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "pdctl.sch")

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
lines.append("T {Written by pdctl_sch.py, edit the script rather than this file} -500 -1040 0 0 0.3 0.3 {}")
label_count = 0


def label(x, y, net, right):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{label_count} lab={net}}}")


def mos(kind, name, x, y, w, nets, note):
    pins = NMOS_PINS if kind == "nmos" else PMOS_PINS
    model = f"sg13_lv_{kind}"
    lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                 f"{{name={name} l=0.13u w={w} ng=1 m=1 model={model} spiceprefix=X}}")
    lines.append(f"T {{{note}}} {x + 140} {y - 10} 0 0 0.2 0.2 {{}}")
    for pin, net in nets.items():
        dx, dy = pins[pin]
        label(x + dx, y + dy, net, pin != "g")


# ports
ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"), ("iopin", "on"), ("iopin", "off"),
         ("iopin", "vpg"), ("iopin", "vng"), ("iopin", "vbn"), ("iopin", "vcn"),
         ("iopin", "vbp"), ("iopin", "vcp"), ("iopin", "vabn"), ("iopin", "vabp")]
for index, (kind, net) in enumerate(ports):
    lines.append(f"C {{{kind}.sym}} -500 {-600 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

lines.append("T {Every device is of minimum length. The clamps and the inverters carry no current once\n"
             "settled, so only their leakage with en low counts against the power-down budget.} "
             "-500 -960 0 0 0.25 0.25 {}")
lines.append("T {enable buffer} 0 -480 0 0 0.3 0.3 {}")
lines.append("T {clamps} 1200 -480 0 0 0.3 0.3 {}")

# enable buffer
mos("pmos", "M1", 0, -400, "2u", dict(s="vdd", g="en", d="off", b="vdd"), "first inverter, about 1 ns into 0.2 pF")
mos("nmos", "M2", 0, -280, "1u", dict(d="off", g="en", s="vss", b="vss"), "minimum width for low leakage")
mos("pmos", "M3", 0, -80, "2u", dict(s="vdd", g="off", d="on_stack", b="vdd"),
    "second inverter, stacked pull-up.\nA single device is off with en low and leaks 7 nA at fast_hot.")
mos("pmos", "M13", 0, 40, "2u", dict(s="on_stack", g="off", d="on", b="vdd"),
    "second of the stacked pair, about 2 ns into 0.2 pF")
mos("nmos", "M4", 0, 160, "1u", dict(d="on", g="off", s="vss", b="vss"), "minimum width for low leakage")

# clamps to vss
for index, net in enumerate(["vng", "vbn", "vcn", "vabn"]):
    mos("nmos", f"M{5 + index}", 1200, -400 + 120 * index, "1u", dict(d=net, g="off", s="vss", b="vss"),
        "clamp to vss, empties 1 pF in a few ns")

# clamps to vdd
for index, net in enumerate(["vpg", "vbp", "vcp", "vabp"]):
    mos("pmos", f"M{9 + index}", 1200, 80 + 120 * index, "1u", dict(s="vdd", g="on", d=net, b="vdd"),
        "clamp to vdd, fills 1 pF in about 10 ns")

with open(out, "w") as handle:
    handle.write("\n".join(lines) + "\n")
