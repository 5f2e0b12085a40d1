# Writes startup.sch next to this script, or into --folder
import argparse
import os

SENSE_W = "10u"
SENSE_L = "4u"
NMOS_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PMOS_PINS = {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}

parser = argparse.ArgumentParser()
parser.add_argument("--sense-width", default=SENSE_W)
parser.add_argument("--sense-length", default=SENSE_L)
parser.add_argument("--folder", default=os.path.dirname(os.path.abspath(__file__)))
args = parser.parse_args()

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
lines.append("T {Written by startup_sch.py, edit the script rather than this file} -500 -1040 0 0 0.3 0.3 {}")
label_count = 0


def label(x, y, net, right):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{label_count} lab={net}}}")


def mos(kind, name, x, y, w, l, nets, note):
    pins = NMOS_PINS if kind == "nmos" else PMOS_PINS
    model = f"sg13_lv_{kind}"
    lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                 f"{{name={name} l={l} w={w} ng=1 m=1 model={model} spiceprefix=X}}")
    lines.append(f"T {{{note}}} {x + 140} {y - 10} 0 0 0.2 0.2 {{}}")
    for pin, net in nets.items():
        dx, dy = pins[pin]
        label(x + dx, y + dy, net, pin != "g")


# ports
ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "on"), ("ipin", "off"), ("iopin", "vpg"),
         ("iopin", "vng")]
for index, (kind, net) in enumerate(ports):
    lines.append(f"C {{{kind}.sym}} -500 {-600 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

lines.append("T {Start-up for bmr. While vng is low, the weak pull-up raises kick and M5 pulls vpg down until\n"
             "the reference runs. Once vng is up, M3 holds kick near vss and only the pull-up current flows.\n"
             "M3 has the length of the NMOS unit so that its threshold tracks M1 of bmr over the corners.\n"
             "A sense device of L = 1u has a higher threshold than the unit and loses at tt and slow_cold.} "
             "-500 -960 0 0 0.25 0.25 {}")

# pull-up
mos("pmos", "M1", 0, -200, "0.15u", "0.13u", {"s": "vdd", "g": "off", "d": "pull", "b": "vdd"},
    "cut, minimum size")
mos("pmos", "M2", 0, -80, "0.15u", "20u", {"s": "pull", "g": "off", "d": "kick", "b": "vdd"},
    "weak pull-up, 0.27 to 0.35 uA over the corners")

# sense and hold
mos("nmos", "M3", 0, 40, args.sense_width, args.sense_length, {"d": "kick", "g": "vng", "s": "vss", "b": "vss"},
    "sense. Trips 69 mV below the operating vng at tt,\n39 mV at slow_cold and 101 mV at fast_hot.")
mos("nmos", "M4", 800, 40, "0.15u", "0.13u", {"d": "kick", "g": "off", "s": "vss", "b": "vss"},
    "holds kick low in power-down")

# injector
mos("nmos", "M5", 1600, -80, "0.5u", "0.13u", {"d": "vpg", "g": "kick", "s": "inject", "b": "vss"},
    "injector, pulls vpg down while vng is low")
mos("nmos", "M6", 1600, 40, "0.5u", "0.13u", {"d": "inject", "g": "on", "s": "vss", "b": "vss"},
    "cut, minimum length")

with open(os.path.join(args.folder, "startup.sch"), "w") as handle:
    handle.write("\n".join(lines) + "\n")
