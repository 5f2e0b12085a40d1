# Writes bmr.sch next to this script, or into --folder
import argparse
import os

UNITS = 10
LENGTH = "715u"
PSWITCH_W = "4u"
NSWITCH_W = "2u"
NMOS_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PMOS_PINS = {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}

parser = argparse.ArgumentParser()
parser.add_argument("--units", type=int, default=UNITS, help="NMOS units in M2")
parser.add_argument("--length", default=LENGTH, help="length of the rsil resistor")
parser.add_argument("--folder", default=os.path.dirname(os.path.abspath(__file__)))
args = parser.parse_args()

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
lines.append("T {Written by bmr_sch.py, edit the script rather than this file} -500 -1040 0 0 0.3 0.3 {}")
label_count = 0


def label(x, y, net, right):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{label_count} lab={net}}}")


def mos(kind, name, x, y, w, l, ng, nets, note):
    pins = NMOS_PINS if kind == "nmos" else PMOS_PINS
    model = f"sg13_lv_{kind}"
    lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                 f"{{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}")
    lines.append(f"T {{{note}}} {x + 140} {y - 10} 0 0 0.2 0.2 {{}}")
    for pin, net in nets.items():
        dx, dy = pins[pin]
        label(x + dx, y + dy, net, pin != "g")


def unit_n(name, x, y, d, g, s, note):
    mos("nmos", name, x, y, "40u", "4u", 1, {"d": d, "g": g, "s": s, "b": "vss"}, note)


def unit_p(name, x, y, s, g, d, note):
    mos("pmos", name, x, y, "20u", "1u", 2, {"s": s, "g": g, "d": d, "b": "vdd"}, note)


def cut_p(name, x, y, d, note):
    mos("pmos", name, x, y, PSWITCH_W, "0.13u", 1, {"s": "vdd", "g": "off", "d": d, "b": "vdd"}, note)


# ports
ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "on"), ("ipin", "off"), ("iopin", "vpg"),
         ("ipin", "vpm"), ("iopin", "vng"), ("iopin", "iref")]
for index, (kind, net) in enumerate(ports):
    lines.append(f"C {{{kind}.sym}} -500 {-600 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

lines.append("T {Beta-multiplier reference of about 10 uA. M1 is one NMOS unit and M2 is a row of identical\n"
             "units, so the layout can place M1 in the middle of the row. The pair runs in moderate inversion,\n"
             "so V(R1) comes out near 3.6 UT at tt rather than ln K = 2.3.\n"
             "Over the corners the current goes from 8.3 uA (slow_cold) to 12.9 uA (fast_hot). Of the rise at\n"
             "fast_hot, 0.33 uA comes from the supply step to 1.32 V, because the drain of M4 follows vdd.\n"
             "vng carries the gates of eleven long units, so the reference needs about 200 ns to settle\n"
             "after an enable edge.\n"
             "In power-down pdctl clamps vpg to vdd and vng to vss, and the cuts open every path across\n"
             "the supply. M1 and M2 get no source switch, and R1 none in series, to keep the ratio exact.} "
             "-500 -960 0 0 0.25 0.25 {}")

# pmos mirror cuts
cut_p("MS3", 0, -400, "s3", "cut, 4u/0.13u like every cut on a vpg copy, so the drops match")
cut_p("MS4", 800, -400, "s4", "cut, as MS3")
cut_p("MS5", 1600, -400, "s5", "cut, as MS3")

# pmos mirror and monitor
unit_p("M3", 0, -280, "s3", "vpg", "vpg", "PMOS unit, mirror diode")
unit_p("M4", 800, -280, "s4", "vpm", "vng", "PMOS unit feeding M1.\nIts gate is a port so that a bench can break the loop.")
unit_p("M5", 1600, -280, "s5", "vpg", "iref", "PMOS unit, monitor copy to iref")

# m2 drain cut
mos("nmos", "MS2", 0, -160, NSWITCH_W, "0.13u", 1, {"d": "vpg", "g": "on", "s": "d2", "b": "vss"},
    "cut. With vpg clamped high, M2 would otherwise sit across the supply.\n"
    "At 1u the lower d2 costs 1 % of the current.")

# nmos pair
unit_n("M1", 800, 0, "vng", "vng", "vss", "NMOS unit diode. No drain cut, vng is clamped to vss in power-down.")
for index in range(args.units):
    unit_n(f"M2{chr(ord('A') + index)}", 0, 120 * index, "d2", "vng", "sr",
           f"NMOS unit {index + 1} of K = {args.units}, body on the substrate")

# reference resistor
lines.append(f"C {{sg13g2_pr/rsil.sym}} 1600 0 0 0 {{name=R1 w=0.5u l={args.length} "
             "model=rsil body=vss spiceprefix=X b=0 m=1}")
lines.append("T {rsil, 0.5 um wide, length set for 10.2 uA at tt.\nOne straight strip for now, "
             "layout can fold it into equal segments.} 1740 -10 0 0 0.2 0.2 {}")
label(1600, -30, "sr", False)
label(1600, 30, "vss", False)

with open(os.path.join(args.folder, "bmr.sch"), "w") as handle:
    handle.write("\n".join(lines) + "\n")
