# Writes pdctl.sch next to this script
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import Schematic  # noqa: E402

out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "pdctl.sch")

sheet = Schematic("pdctl_sch.py")


def mos(kind, name, x, y, w, nets, note):
    sheet.mos(kind, name, x, y, w, "0.13u", nets, note)


# ports
sheet.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"), ("ipin", "stby"), ("iopin", "on"),
             ("iopin", "off"), ("iopin", "lon"), ("iopin", "loff"), ("iopin", "vpg"), ("iopin", "vng"),
             ("iopin", "vbn"), ("iopin", "vcn"), ("iopin", "vbp"), ("iopin", "vcp"), ("iopin", "vabn"),
             ("iopin", "vabp"), ("iopin", "ntop")])

sheet.text("Every device of the buffers and the clamps is of minimum length. They carry no current once\n"
           "settled, so only their leakage with en low counts against the power-down budget.", -500, -960, 0.25)
sheet.text("on and off follow en alone and drive bmr, startup and the vpg and vng clamps. lon and loff\n"
           "also turn off with stby high, and drive casgen, abgen, the line and ntop clamps, the vcn assist\n"
           "and bmr's monitor cut.", -500, -860, 0.25)
sheet.text("enable buffer", 0, -480, 0.3)
sheet.text("line enable", 600, -480, 0.3)
sheet.text("clamps", 1200, -480, 0.3)
sheet.text("vcn slew assist", 2000, -480, 0.3)

# enable buffer
mos("pmos", "M1", 0, -400, "2u", dict(s="vdd", g="en", d="off", b="vdd"), "first inverter, about 1 ns into 0.2 pF")
mos("nmos", "M2", 0, -280, "1u", dict(d="off", g="en", s="vss", b="vss"), "minimum width for low leakage")
mos("pmos", "M3", 0, -80, "2u", dict(s="vdd", g="off", d="on_stack", b="vdd"),
    "second inverter, stacked pull-up.\nA single device is off with en low and leaks 7 nA at fast_hot.")
mos("pmos", "M13", 0, 40, "2u", dict(s="on_stack", g="off", d="on", b="vdd"),
    "second of the stacked pair, about 2 ns into 0.2 pF")
mos("nmos", "M4", 0, 160, "1u", dict(d="on", g="off", s="vss", b="vss"), "minimum width for low leakage")

# line enable, lon = NOR(off, stby)
# With en low, off holds lon low while stby may sit low, so the off side of the pull-up is a stacked
# pair, as in the second inverter.
mos("pmos", "M21", 600, -400, "2u", dict(s="vdd", g="stby", d="lon_upper", b="vdd"),
    "NOR pull-up, stby side. Three 2 um devices in series\nraise lon in about 4 ns into 0.3 pF at slow_cold.")
mos("pmos", "M22", 600, -280, "2u", dict(s="lon_upper", g="off", d="lon_lower", b="vdd"),
    "NOR pull-up, off side. The stacked pair leaks\nabout 2 nA at fast_hot with en low.")
mos("pmos", "M23", 600, -160, "2u", dict(s="lon_lower", g="off", d="lon", b="vdd"), "second of the stacked pair")
mos("nmos", "M24", 600, -40, "1u", dict(d="lon", g="off", s="vss", b="vss"),
    "NOR pull-down on off, about 1.5 ns into 0.3 pF at slow_cold")
mos("nmos", "M25", 600, 80, "1u", dict(d="lon", g="stby", s="vss", b="vss"), "NOR pull-down on stby, as M24")
mos("pmos", "M26", 600, 200, "2u", dict(s="vdd", g="lon", d="loff", b="vdd"),
    "loff inverter, about 1.5 ns into 0.3 pF at slow_cold")
mos("nmos", "M27", 600, 320, "1u", dict(d="loff", g="lon", s="vss", b="vss"),
    "minimum width for low leakage, about 2 ns into 0.3 pF")

# clamps to vss
for index, (net, gate) in enumerate([("vng", "off"), ("vbn", "loff"), ("vcn", "loff"), ("vabn", "loff")]):
    mos("nmos", f"M{5 + index}", 1200, -400 + 120 * index, "1u", dict(d=net, g=gate, s="vss", b="vss"),
        "clamp to vss, empties 1 pF in a few ns")

# clamps to vdd
for index, (net, gate) in enumerate([("vpg", "on"), ("vbp", "lon"), ("vcp", "lon"), ("vabp", "lon")]):
    mos("pmos", f"M{9 + index}", 1200, 80 + 120 * index, "1u", dict(s="vdd", g=gate, d=net, b="vdd"),
        "clamp to vdd, fills 1 pF in about 10 ns")

# ntop sits on the follower's MIM capacitors to vbn. Left floating in power-down it kept about
# 0.4 V, and the next enable drove vbn far past its final value.
mos("nmos", "M20", 1200, 560, "1u", dict(d="ntop", g="loff", s="vss", b="vss"),
    "clamp of the follower's gate to vss, empties the loop capacitors")

# vcn slew assist
sheet.text("vcn carries about 10 pF of cascode gates and its undersized diode gets one unit current, so\n"
           "it slews for over 100 ns and holds vbn and the delivered currents back. The assist pulls vcn up\n"
           "until a copy of that diode carries 0.7 of a vpg copy, and the line's own current then holds it\n"
           "off. It follows the reference as that comes up, and sits off with boost near vss once settled.", 2000, -960, 0.25)
sheet.mos("pmos", "M14", 2000, -400, "1u", "0.13u", dict(s="vdd", g="loff", d="boost_source", b="vdd"), "cut")
sheet.mos("pmos", "M15", 2000, -280, "14u", "1u", dict(s="boost_source", g="vpg", d="boost", b="vdd"),
          "threshold, 0.7 of the PMOS unit", 2)
sheet.mos("nmos", "M16", 2000, -160, "1u", "0.13u", dict(d="boost", g="loff", s="vss", b="vss"),
          "holds boost low with loff high, so the pull-up and\nits cut are off in series")
sheet.mos("nmos", "M17", 2000, -40, "6u", "4u", dict(d="boost", g="vcn", s="vss", b="vss"),
          "sense, a copy of the vcn diode in casgen")
sheet.mos("pmos", "M18", 2800, -400, "2u", "0.13u", dict(s="vdd", g="loff", d="boost_drain", b="vdd"),
          "cut of the pull-up")
sheet.mos("nmos", "M19", 2800, -280, "1u", "0.13u", dict(d="boost_drain", g="boost", s="vcn", b="vss"),
          "pull-up, an NMOS follower from boost onto vcn")

sheet.write(out)
