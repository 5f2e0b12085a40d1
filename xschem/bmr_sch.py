# Writes bmr.sch next to this script, or into --folder
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import Schematic  # noqa: E402

UNITS = 10
SEGMENTS = 10
SEGMENT_LENGTH = "68.6u"
PSWITCH_W = "4u"
NSWITCH_W = "2u"

parser = argparse.ArgumentParser()
parser.add_argument("--units", type=int, default=UNITS, help="NMOS units in M2")
parser.add_argument("--length", default=SEGMENT_LENGTH, help="length of each rsil segment")
parser.add_argument("--folder", default=os.path.dirname(os.path.abspath(__file__)))
args = parser.parse_args()

sheet = Schematic("bmr_sch.py")


def cut_p(name, x, y, gate, d, note):
    sheet.pmos(name, x, y, "vdd", gate, d, PSWITCH_W, "0.13u", note)


# ports
sheet.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "on"), ("ipin", "off"), ("ipin", "loff"),
             ("iopin", "vpg"), ("ipin", "vpm"), ("iopin", "vng"), ("iopin", "iref")])

sheet.text("Beta-multiplier reference of about 10 uA. M1 is one NMOS unit and M2 is a row of identical\n"
           "units, so the layout can place M1 in the middle of the row. The pair runs in moderate inversion,\n"
           "so V(R1) comes out well above UT ln K (the loop bench prints it).\n"
           "The drain of M4 follows vdd, so part of the rise at fast_hot comes from the supply.\n"
           "In power-down pdctl clamps vpg to vdd and vng to vss, and the cuts open every path across\n"
           "the supply. MS5 takes the line enable loff instead of off, so iref is cut in standby too.\n"
           "M1 and M2 get no source switch, and R1 none in series, to keep the ratio exact.",
           -500, -960, 0.25)

# pmos mirror cuts
cut_p("MS3", 0, -400, "off", "s3", "cut, 4u/0.13u like every cut on a vpg copy, so the drops match")
cut_p("MS4", 800, -400, "off", "s4", "cut, as MS3")
cut_p("MS5", 1600, -400, "loff", "s5", "cut, as MS3, gate on loff")

# pmos mirror and monitor
sheet.unit_p("M3", 0, -280, "s3", "vpg", "vpg", "PMOS unit, mirror diode")
sheet.unit_p("M4", 800, -280, "s4", "vpm", "vng", "PMOS unit feeding M1.\nIts gate is a port so that a bench can break the loop.")
sheet.unit_p("M5", 1600, -280, "s5", "vpg", "iref", "PMOS unit, monitor copy to iref")

# m2 drain cut
sheet.nmos("MS2", 0, -160, "vpg", "on", "d2", NSWITCH_W, "0.13u",
           "cut. With vpg clamped high, M2 would otherwise sit across the supply.\n"
           "At 1u the lower d2 costs 1 % of the current.")

# nmos pair
sheet.unit_n("M1", 800, 0, "vng", "vng", "vss", "NMOS unit diode. No drain cut, vng is clamped to vss in power-down.")
for index in range(args.units):
    sheet.unit_n(f"M2{chr(ord('A') + index)}", 0, 120 * index, "d2", "vng", "sr",
           f"NMOS unit {index + 1} of K = {args.units}, body on the substrate")

# reference resistor, drawn as equal segments in series
nodes = ["sr"] + [f"r{index}" for index in range(1, SEGMENTS)] + ["vss"]
for index in range(SEGMENTS):
    y = 120 * index
    sheet.symbol("sg13g2_pr/rsil.sym", 1600, y,
                 f"name=R1{chr(ord('A') + index)} w=0.5u l={args.length} model=rsil body=vss spiceprefix=X b=0 m=1")
    sheet.label(1600, y - 30, nodes[index], False)
    sheet.label(1600, y + 30, nodes[index + 1], False)
sheet.text("rsil, 0.5 um wide, in ten segments as drawn, so the schematic carries the\n"
           "contact resistance of every segment. The length centres the delivered currents\n"
           "between the limits at slow_cold and fast_hot under mismatch.", 1740, -10)

sheet.write(os.path.join(args.folder, "bmr.sch"))
