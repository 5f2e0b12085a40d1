# Writes casgen.sch next to this script
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import Schematic  # noqa: E402

NDIODE = dict(w="6u", l="4u")
PDIODE = dict(w="3u", l="1u")
FOLLOWER = dict(w="32u", l="2u", ng=4)
COMPENSATION = "28u"
PSWITCH_W = "4u"
NSWITCH_W = "1u"
out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "casgen.sch")

sheet = Schematic("casgen_sch.py")


def feed(index, x, y, leg, tag):
    sheet.nmos(f"M{index}", x, y, leg, "on", f"pfeed{tag}", NSWITCH_W, "0.13u",
               "cut at the top of the feed, short and narrow for low leakage")
    sheet.unit_n(f"M{index + 1}", x, y + 120, f"pfeed{tag}", "vcn", f"pfeedmid{tag}", "feed cascode, the user's unit sink")
    sheet.unit_n(f"M{index + 2}", x, y + 240, f"pfeedmid{tag}", "vbnl", "vss", "feed bottom, the user's unit sink")


# ports
sheet.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "on"), ("ipin", "off"), ("ipin", "vpg"),
             ("iopin", "vbn"), ("iopin", "vcn"), ("iopin", "vbp"), ("iopin", "vcp"),
             ("iopin", "ntop"), ("ipin", "nshift"), ("iopin", "vbnl")])

sheet.text("The undersized diodes set nmid and pmid, the drain-source voltage of the unit sink and source.\n"
           "Each is one device, because it sets only a margin and needs no matching, and its small gate keeps\n"
           "vcn and vcp quick to wake. Their sizes come from one compliance sweep over the three corners.\n"
           "The top of the regenerating N stack (ntop) sits one follower VGS above vbnl, so its cascode stays\n"
           "saturated where vbnl is low (ff, 85 C). The follower closes a loop through vbnl, which the MIM\n"
           "capacitors from ntop to vbnl compensate. ntop and nshift are apart only so that a bench can break\n"
           "the loop; the top level joins them. Everything in the macro that reads the sink gate reads vbnl.\n"
           "The P legs are pulled by copies of the user's unit sink, because a plain NMOS copy on vng\n"
           "delivers far too much current at the drain voltage of these legs.",
           -500, -960, 0.25)
for x, leg in [(0, "vcn"), (800, "vbn"), (1600, "vcp"), (2400, "vbp")]:
    sheet.text(f"{leg} leg", x, -480, 0.3)

# vcn leg
sheet.pmos("M1", 0, -400, "vdd", "off", "nsource1", PSWITCH_W, "0.13u",
           "cut, same size as the cut of the vpg diode so the drops match")
sheet.unit_p("M2", 0, -280, "nsource1", "vpg", "vcn", "unit copy, 10 uA")
sheet.nmos("M3", 0, -160, "vcn", "vcn", "vss", NDIODE["w"], NDIODE["l"],
           "undersized diode, W/L about a ninth of the unit")
index = 4

# vbn leg
sheet.pmos(f"M{index}", 800, -400, "vdd", "off", "nsource2", PSWITCH_W, "0.13u", "cut, as M1")
sheet.unit_p(f"M{index + 1}", 800, -280, "nsource2", "vpg", "ntop", "unit copy, 10 uA")
sheet.unit_n(f"M{index + 2}", 800, -160, "ntop", "vcn", "nmid", "unit cascode, as in the user's sink")
sheet.unit_n(f"M{index + 3}", 800, -40, "nmid", "vbnl", "vss", "unit bottom, as in the user's sink")

# level shift
sheet.pmos(f"M{index + 4}", 1200, -400, "vdd", "off", "fdrain", "0.5u", "0.13u",
           "cut, narrow because its drain sits near vss in power-down")
sheet.nmos(f"M{index + 5}", 1200, -280, "fdrain", "nshift", "vbnl", FOLLOWER["w"], FOLLOWER["l"],
           "follower, shorter than the unit for a higher threshold.\n"
           "64 um2 of gate, because its offset against the buffer reaches every user's sink.", FOLLOWER["ng"])
sheet.unit_n(f"M{index + 6}", 1200, -160, "vbnl", "vbnl", "vss",
           "follower load, one unit. Its current sets the\nsecond pole of the vbnl loop.")
for number, x in ((1, 1200), (2, 1400)):
    sheet.symbol("sg13g2_pr/cap_cmim.sym", x, 0, f"name=C{number} model=cap_cmim w={COMPENSATION} "
                 f"l={COMPENSATION} m=1 spiceprefix=X")
    sheet.label(x, -30, "ntop", False)
    sheet.label(x, 30, "vbnl", False)
sheet.text("loop compensation, two MIM of about 1.2 pF each\n(the largest that the layout generator draws)", 1240, 60)
index += 7

# vcp leg
sheet.pmos(f"M{index}", 1600, -400, "vdd", "vcp", "vcp", PDIODE["w"], PDIODE["l"],
           "undersized diode, W/L about a sixth of the unit")
index += 1
feed(index, 1600, -280, "vcp", 1)
index += 3

# vbp leg
sheet.unit_p(f"M{index}", 2400, -400, "vdd", "vbp", "pmid", "unit top, as in the user's source")
sheet.unit_p(f"M{index + 1}", 2400, -280, "pmid", "vcp", "vbp", "unit cascode, as in the user's source")
feed(index + 2, 2400, -160, "vbp", 2)
index += 5

# clamps of the inner nodes
# With en low nothing drives these nodes, and the clamps on the lines couple them beyond the rails,
# where they stay. pmid sat up to 0.2 V above vdd through power-down.
sheet.text("inner clamps", 3200, -480, 0.3)
sheet.pmos(f"M{index}", 3200, -400, "vdd", "on", "pmid", "1u", "0.13u", "holds pmid at vdd in power-down")
for number, node in enumerate(["nmid", "pfeedmid1", "pfeedmid2"], start=1):
    sheet.nmos(f"M{index + number}", 3200, -400 + 120 * number, node, "off", "vss", "1u", "0.13u",
               f"holds {node} at vss in power-down")
index += 4

# P-side slew assists
sheet.text("vbp and vcp start to fall only once vbn and vcn are up, and each then slews on its one feed\n"
           "current. vbp, through its cascode, ran ahead of vcp, and the unit source and the class-AB stage\n"
           "overshot. Each line gets a PMOS follower that pulls it down from the moment vbn rises until a\n"
           "scaled copy of its own diode carries a set share of a scaled vbnl copy, so the line's own current turns it\n"
           "off. In power-down the follower's gate is held at vdd, so it is off in series with its cut.",
           3200, -960, 0.25)
# The vbp threshold is 0.4 of a quarter unit. At 0.7, at ss, -40 C and 1.32 V, vbnl arrived while vcp
# was still high, and the assist held vbp 25 mV under its final value (source peak 1.29).
for number, (line, sense_w, threshold_w) in enumerate((("vcp", "0.75u", "7u"), ("vbp", "5u", "4u"))):
    x = 4000 + 800 * number
    gate = f"{line}_assist"
    sheet.text(f"{line} slew assist", x, -480, 0.3)
    sheet.pmos(f"M{index}", x, -400, "vdd", "off", f"{line}_sense_source", "1u", "0.13u", "cut")
    sheet.pmos(f"M{index + 1}", x, -280, f"{line}_sense_source", line, gate, sense_w, "1u",
               f"sense, a quarter of the {line} {'diode' if line == 'vcp' else 'leg top'}")
    sheet.nmos(f"M{index + 2}", x, -40, f"{line}_threshold", "on", "vss", "1u", "0.13u",
               "cut at the source, so that the gate shares no charge at enable")
    sheet.nmos(f"M{index + 3}", x, -160, gate, "vbnl", f"{line}_threshold", threshold_w, "4u",
               f"threshold, {float(threshold_w[:-1]) / 10:.1f} of a quarter unit on vbnl")
    sheet.pmos(f"M{index + 4}", x + 400, -400, "vdd", "on", gate, "1u", "0.13u",
               "holds the follower's gate at vdd in power-down")
    sheet.mos("pmos", f"M{index + 5}", x + 400, -280, "2u", "0.13u",
              {"s": line, "g": gate, "d": f"{line}_pull", "b": "vdd"}, "pull-down, a PMOS follower onto the line")
    sheet.nmos(f"M{index + 6}", x + 400, -160, f"{line}_pull", "on", "vss", "1u", "0.13u", "cut of the pull-down")
    index += 7

# line buffer
sheet.text("The loop closes on vbnl, which stays inside the macro. A second follower, matched to the loop's,\n"
           "copies ntop onto the distributed vbn, so a user's load on vbn sits outside the loop.",
           6000, -960, 0.25)
sheet.text("vbn buffer", 6000, -480, 0.3)
sheet.pmos(f"M{index}", 6000, -400, "vdd", "off", "bdrain", "0.5u", "0.13u", "cut, as the loop follower's")
sheet.nmos(f"M{index + 1}", 6000, -280, "bdrain", "ntop", "vbn", FOLLOWER["w"], FOLLOWER["l"],
           "buffer follower, matched to the loop follower", FOLLOWER["ng"])
sheet.unit_n(f"M{index + 2}", 6000, -160, "vbn", "vbn", "vss", "buffer load, one unit, matched to the loop follower's")
sheet.nmos(f"M{index + 3}", 3200, 80, "vbnl", "off", "vss", "1u", "0.13u", "holds vbnl at vss in power-down")

sheet.write(out)
