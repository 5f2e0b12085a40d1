# Writes casgen.sch next to this script
import os

NDIODE = 9
PDIODE = 6
PSWITCH_W = "4u"
NSWITCH_W = "1u"
out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "casgen.sch")

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
lines.append("T {Written by casgen_sch.py, edit the script rather than this file} -500 -1040 0 0 0.3 0.3 {}")
label_count = 0


def label(x, y, net, right):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{label_count} lab={net}}}")


def nmos(name, x, y, d, g, s, w, l, note):
    lines.append(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 "
                 f"{{name={name} l={l} w={w} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}}")
    lines.append(f"T {{{note}}} {x + 140} {y - 10} 0 0 0.2 0.2 {{}}")
    label(x + 20, y - 30, d, True)
    label(x - 20, y, g, False)
    label(x + 20, y + 30, s, True)
    label(x + 20, y, "vss", True)


def pmos(name, x, y, s, g, d, w, l, note, ng=1):
    lines.append(f"C {{sg13g2_pr/sg13_lv_pmos.sym}} {x} {y} 0 0 "
                 f"{{name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_pmos spiceprefix=X}}")
    lines.append(f"T {{{note}}} {x + 140} {y - 10} 0 0 0.2 0.2 {{}}")
    label(x + 20, y - 30, s, True)
    label(x - 20, y, g, False)
    label(x + 20, y + 30, d, True)
    label(x + 20, y, "vdd", True)


def unit_n(name, x, y, d, g, s, note):
    nmos(name, x, y, d, g, s, "40u", "4u", note)


def unit_p(name, x, y, s, g, d, note):
    pmos(name, x, y, s, g, d, "20u", "1u", note, ng=2)


def feed(index, x, y, leg, tag):
    nmos(f"M{index}", x, y, leg, "on", f"pfeed{tag}", NSWITCH_W, "0.13u",
         "cut at the top of the feed, short and narrow for low leakage")
    unit_n(f"M{index + 1}", x, y + 120, f"pfeed{tag}", "vcn", f"pfeedmid{tag}", "feed cascode, the user's unit sink")
    unit_n(f"M{index + 2}", x, y + 240, f"pfeedmid{tag}", "vbn", "vss", "feed bottom, the user's unit sink")


# ports
ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "on"), ("ipin", "off"), ("ipin", "vpg"),
         ("iopin", "vbn"), ("iopin", "vcn"), ("iopin", "vbp"), ("iopin", "vcp")]
for index, (kind, net) in enumerate(ports):
    lines.append(f"C {{{kind}.sym}} -500 {-600 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

lines.append("T {The series diodes set nmid and pmid, the drain-source voltage of the unit sink and source.\n"
             "We picked both counts in one sweep over the three corners. Nine NMOS units keep the sink above\n"
             "8.3 MOhm at every corner with at most 1.1 % error at 250 mV (fast_hot). Eight units give only\n"
             "7.5 MOhm at fast_hot and eleven raise the error there to 1.35 %. Six PMOS units give the lowest\n"
             "source error at fast_hot. Series units rather than one narrow device keep the ratio free of\n"
             "narrow-width effects.\n"
             "The P legs are pulled by copies of the user's unit sink, because a plain NMOS copy on vng\n"
             "delivers far too much current at the drain voltage of these legs.} "
             "-500 -960 0 0 0.25 0.25 {}")
lines.append("T {vcn leg} 0 -480 0 0 0.3 0.3 {}")
lines.append("T {vbn leg} 800 -480 0 0 0.3 0.3 {}")
lines.append("T {vcp leg} 1600 -480 0 0 0.3 0.3 {}")
lines.append("T {vbp leg} 2400 -480 0 0 0.3 0.3 {}")

# vcn leg
pmos("M1", 0, -400, "vdd", "off", "nsource1", PSWITCH_W, "0.13u",
     "cut, same size as the cut of the vpg diode so the drops match")
unit_p("M2", 0, -280, "nsource1", "vpg", "vcn", "unit copy, 10 uA")
nodes = ["vcn"] + [f"ndiode{i}" for i in range(1, NDIODE)] + ["vss"]
for i in range(NDIODE):
    unit_n(f"M{3 + i}", 0, -160 + 120 * i, nodes[i], "vcn", nodes[i + 1],
           f"series diode, W/L of a unit over {NDIODE}" if i == 0 else f"diode unit {i + 1} of {NDIODE}")
index = 3 + NDIODE

# vbn leg
pmos(f"M{index}", 800, -400, "vdd", "off", "nsource2", PSWITCH_W, "0.13u", "cut, as M1")
unit_p(f"M{index + 1}", 800, -280, "nsource2", "vpg", "vbn", "unit copy, 10 uA")
unit_n(f"M{index + 2}", 800, -160, "vbn", "vcn", "nmid", "unit cascode, as in the user's sink.\n"
       "At fast_hot it runs in triode with about 30 mV across it, so nmid sits 75 mV below the\n"
       "user's and the sink delivers about 8 % more than this leg carries.")
unit_n(f"M{index + 3}", 800, -40, "nmid", "vbn", "vss", "unit bottom, as in the user's sink")
index += 4

# vcp leg
pnodes = ["vdd"] + [f"pdiode{i}" for i in range(1, PDIODE)] + ["vcp"]
for i in range(PDIODE):
    unit_p(f"M{index + i}", 1600, -400 + 120 * i, pnodes[i], "vcp", pnodes[i + 1],
           f"series diode, W/L of a unit over {PDIODE}" if i == 0 else f"diode unit {i + 1} of {PDIODE}")
index += PDIODE
feed(index, 1600, -400 + 120 * PDIODE, "vcp", 1)
index += 3

# vbp leg
unit_p(f"M{index}", 2400, -400, "vdd", "vbp", "pmid", "unit top, as in the user's source")
unit_p(f"M{index + 1}", 2400, -280, "pmid", "vcp", "vbp", "unit cascode, as in the user's source")
feed(index + 2, 2400, -160, "vbp", 2)

with open(out, "w") as handle:
    handle.write("\n".join(lines) + "\n")
