# Writes casgen.sch next to this script
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import Schematic  # noqa: E402

NDIODE = 9
PDIODE = 6
PSWITCH_W = "4u"
NSWITCH_W = "1u"
out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "casgen.sch")

sheet = Schematic("casgen_sch.py")


def feed(index, x, y, leg, tag):
    sheet.nmos(f"M{index}", x, y, leg, "on", f"pfeed{tag}", NSWITCH_W, "0.13u",
               "cut at the top of the feed, short and narrow for low leakage")
    sheet.unit_n(f"M{index + 1}", x, y + 120, f"pfeed{tag}", "vcn", f"pfeedmid{tag}", "feed cascode, the user's unit sink")
    sheet.unit_n(f"M{index + 2}", x, y + 240, f"pfeedmid{tag}", "vbn", "vss", "feed bottom, the user's unit sink")


# ports
sheet.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "on"), ("ipin", "off"), ("ipin", "vpg"),
             ("iopin", "vbn"), ("iopin", "vcn"), ("iopin", "vbp"), ("iopin", "vcp")])

sheet.text("The series diodes set nmid and pmid, the drain-source voltage of the unit sink and source.\n"
           "We picked both counts in one sweep over the three corners. Nine NMOS units keep the sink above\n"
           "8.3 MOhm at every corner with at most 1.1 % error at 250 mV (fast_hot). Eight units give only\n"
           "7.5 MOhm at fast_hot and eleven raise the error there to 1.35 %. Six PMOS units give the lowest\n"
           "source error at fast_hot. Series units rather than one narrow device keep the ratio free of\n"
           "narrow-width effects.\n"
           "The P legs are pulled by copies of the user's unit sink, because a plain NMOS copy on vng\n"
           "delivers far too much current at the drain voltage of these legs.",
           -500, -960, 0.25)
for x, leg in [(0, "vcn"), (800, "vbn"), (1600, "vcp"), (2400, "vbp")]:
    sheet.text(f"{leg} leg", x, -480, 0.3)

# vcn leg
sheet.pmos("M1", 0, -400, "vdd", "off", "nsource1", PSWITCH_W, "0.13u",
           "cut, same size as the cut of the vpg diode so the drops match")
sheet.unit_p("M2", 0, -280, "nsource1", "vpg", "vcn", "unit copy, 10 uA")
nodes = ["vcn"] + [f"ndiode{i}" for i in range(1, NDIODE)] + ["vss"]
for i in range(NDIODE):
    sheet.unit_n(f"M{3 + i}", 0, -160 + 120 * i, nodes[i], "vcn", nodes[i + 1],
           f"series diode, W/L of a unit over {NDIODE}" if i == 0 else f"diode unit {i + 1} of {NDIODE}")
index = 3 + NDIODE

# vbn leg
sheet.pmos(f"M{index}", 800, -400, "vdd", "off", "nsource2", PSWITCH_W, "0.13u", "cut, as M1")
sheet.unit_p(f"M{index + 1}", 800, -280, "nsource2", "vpg", "vbn", "unit copy, 10 uA")
sheet.unit_n(f"M{index + 2}", 800, -160, "vbn", "vcn", "nmid", "unit cascode, as in the user's sink.\n"
       "At fast_hot it runs in triode with about 30 mV across it, so nmid sits 75 mV below the\n"
       "user's and the sink delivers about 8 % more than this leg carries.")
sheet.unit_n(f"M{index + 3}", 800, -40, "nmid", "vbn", "vss", "unit bottom, as in the user's sink")
index += 4

# vcp leg
pnodes = ["vdd"] + [f"pdiode{i}" for i in range(1, PDIODE)] + ["vcp"]
for i in range(PDIODE):
    sheet.unit_p(f"M{index + i}", 1600, -400 + 120 * i, pnodes[i], "vcp", pnodes[i + 1],
           f"series diode, W/L of a unit over {PDIODE}" if i == 0 else f"diode unit {i + 1} of {PDIODE}")
index += PDIODE
feed(index, 1600, -400 + 120 * PDIODE, "vcp", 1)
index += 3

# vbp leg
sheet.unit_p(f"M{index}", 2400, -400, "vdd", "vbp", "pmid", "unit top, as in the user's source")
sheet.unit_p(f"M{index + 1}", 2400, -280, "pmid", "vcp", "vbp", "unit cascode, as in the user's source")
feed(index + 2, 2400, -160, "vbp", 2)

sheet.write(out)
