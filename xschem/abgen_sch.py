# Writes abgen.sch next to this script
import os

TOP_COUNT = 5
FLOAT_COUNT = 2
NMOS_AB = dict(w="4u", l="1u", ng=1)
PMOS_AB = dict(w="80u", l="1u", ng=8)
NMOS_UNIT = dict(w="40u", l="4u", ng=1)
PMOS_UNIT = dict(w="20u", l="1u", ng=2)
PSWITCH_W = "4u"
NSWITCH_W = "2u"
NMOS_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PMOS_PINS = {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}
out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "abgen.sch")

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
lines.append("T {Written by abgen_sch.py, edit the script rather than this file} -500 -1040 0 0 0.3 0.3 {}")
label_count = 0


def label(x, y, net, right):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{label_count} lab={net}}}")


def mos(kind, name, x, y, size, nets, note):
    pins = NMOS_PINS if kind == "nmos" else PMOS_PINS
    model = f"sg13_lv_{kind}"
    lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                 f"{{name={name} l={size['l']} w={size['w']} ng={size['ng']} m=1 model={model} spiceprefix=X}}")
    lines.append(f"T {{{note}}} {x + 140} {y - 10} 0 0 0.2 0.2 {{}}")
    for pin, net in nets.items():
        dx, dy = pins[pin]
        label(x + dx, y + dy, net, pin != "g")


def switch(width):
    return dict(w=width, l="0.13u", ng=1)


# ports
ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "on"), ("ipin", "off"), ("ipin", "vpg"),
         ("ipin", "vbn"), ("ipin", "vcn"), ("iopin", "vabn"), ("iopin", "vabp")]
for index, (kind, net) in enumerate(ports):
    lines.append(f"C {{{kind}.sym}} -500 {-600 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

lines.append("T {vabn sits two NMOS VGS above vss and vabp two PMOS VSG below vdd, so the floating pair of a\n"
             "class-AB stage repeats the leg and its output devices carry ten leg currents. Each leg has\n"
             f"{TOP_COUNT} class-AB units in parallel on its floating side against {FLOAT_COUNT} in the stage, "
             "where they carry\nabout half of the stage's feed. The slightly higher density in the stage "
             "offsets the output\ndevices sitting at vdd/2 while the leg's output-side diodes sit at one VGS. "
             "With the sink\nfeed on the P leg, 5 against 2 gives a quiescent current of 1.00 times ten "
             "reference currents\nat tt (7 against 3 gives 1.06, 8 against 3 gives 0.99).\n"
             "The P leg is pulled by a copy of the user's unit sink, because a plain NMOS copy on vng\n"
             "delivers far too much current at the drain voltage of this leg.} -500 -960 0 0 0.25 0.25 {}")
lines.append("T {vabn leg} 0 -480 0 0 0.3 0.3 {}")
lines.append("T {vabp leg} 1600 -480 0 0 0.3 0.3 {}")

# vabn leg
mos("pmos", "M1", 0, -400, switch(PSWITCH_W), dict(s="vdd", g="off", d="nsource", b="vdd"),
    "cut, same size as the cut of the vpg diode so the drops match")
mos("pmos", "M2", 0, -280, PMOS_UNIT, dict(s="nsource", g="vpg", d="vabn", b="vdd"), "unit copy, 10 uA")
for index in range(TOP_COUNT):
    note = (f"floating-side diode, {TOP_COUNT} class-AB NMOS units against {FLOAT_COUNT} in the stage" if index == 0
            else f"floating-side unit {index + 1} of {TOP_COUNT}")
    mos("nmos", f"M{3 + index}", 0, -160 + 120 * index, NMOS_AB,
        dict(d="vabn", g="vabn", s="nmid", b="vss"), note)
mos("nmos", f"M{3 + TOP_COUNT}", 0, -160 + 120 * TOP_COUNT, NMOS_AB, dict(d="nmid", g="nmid", s="vss", b="vss"),
    "output-side diode, one class-AB NMOS unit against ten in the stage.\n"
    "Moderate inversion keeps gn above the stage's sink feed at fast_hot.")
index = 4 + TOP_COUNT

# vabp leg
mos("pmos", f"M{index}", 1600, -400, PMOS_AB, dict(s="vdd", g="pmid", d="pmid", b="vdd"),
    "output-side diode, one class-AB PMOS unit against ten in the stage.\n"
    "W/L of 80 fits two VSG at slow_cold and leaves gp below the stage's source feed at fast_hot.")
for number in range(TOP_COUNT):
    note = (f"floating-side diode in its own well, {TOP_COUNT} units against {FLOAT_COUNT} as on the N side"
            if number == 0 else f"floating-side unit {number + 1} of {TOP_COUNT}")
    mos("pmos", f"M{index + 1 + number}", 1600, -280 + 120 * number, PMOS_AB,
        dict(s="pmid", g="vabp", d="vabp", b="pmid"), note)
index += 1 + TOP_COUNT
feed_y = -280 + 120 * TOP_COUNT
mos("nmos", f"M{index}", 1600, feed_y, switch(NSWITCH_W), dict(d="vabp", g="on", s="pfeed", b="vss"),
    "cut at the top of the feed, minimum length for low leakage.\n"
    "Its gate drive grows as vabp falls, so 2 um keeps the drop to 9 mV at slow_cold.\n"
    "The 60 mV drop at fast_hot falls where the feed has 0.4 V to spare.")
mos("nmos", f"M{index + 1}", 1600, feed_y + 120, NMOS_UNIT, dict(d="pfeed", g="vcn", s="pfeedmid", b="vss"),
    "feed cascode, the user's unit sink")
mos("nmos", f"M{index + 2}", 1600, feed_y + 240, NMOS_UNIT, dict(d="pfeedmid", g="vbn", s="vss", b="vss"),
    "feed bottom, the user's unit sink")

with open(out, "w") as handle:
    handle.write("\n".join(lines) + "\n")
