# Writes abgen.sch next to this script
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import NMOS_UNIT, PMOS_UNIT, Schematic  # noqa: E402

TOP_COUNT = 5
FLOAT_COUNT = 2
NMOS_AB = dict(w="4u", l="1u", ng=1)
PMOS_AB = dict(w="80u", l="1u", ng=8)
PSWITCH_W = "4u"
NSWITCH_W = "2u"
out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "abgen.sch")

sheet = Schematic("abgen_sch.py")


def mos(kind, name, x, y, size, nets, note):
    sheet.mos(kind, name, x, y, size["w"], size["l"], nets, note, size["ng"])


def switch(width):
    return dict(w=width, l="0.13u", ng=1)


# ports
sheet.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "on"), ("ipin", "off"), ("ipin", "vpg"),
             ("ipin", "vbn"), ("ipin", "vcn"), ("iopin", "vabn"), ("iopin", "vabp")])

sheet.text("vabn sits two NMOS VGS above vss and vabp two PMOS VSG below vdd, so the floating pair of a\n"
           "class-AB stage repeats the leg and its output devices carry ten leg currents. Each leg has\n"
           f"{TOP_COUNT} class-AB units in parallel on its floating side against {FLOAT_COUNT} in the stage, "
           "where they carry\nabout half of the stage's feed. The slightly higher density in the stage "
           "offsets the output\ndevices sitting at vdd/2 while the leg's output-side diodes sit at one VGS. "
           "With the sink\nfeed on the P leg, 5 against 2 gives a quiescent current of 1.00 times ten "
           "reference currents\nat tt (7 against 3 gives 1.06, 8 against 3 gives 0.99).\n"
           "The P leg is pulled by a copy of the user's unit sink, because a plain NMOS copy on vng\n"
           "delivers far too much current at the drain voltage of this leg.", -500, -960, 0.25)
sheet.text("vabn leg", 0, -480, 0.3)
sheet.text("vabp leg", 1600, -480, 0.3)
sheet.text("vabp slew assist", 2400, -480, 0.3)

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
index += 3

# vabp slew assist
sheet.text("vabp swings about 0.8 V down from vdd, and its feed waits for vbn and vcn, so a pull-down takes it\n"
           "most of the way. The leg's own current turns it off. A quarter-size copy of the output-side diode pulls\n"
           "sense up once the leg carries about 0.6 of its final current, and sense then pulls assist low.\n"
           "Until vbn is up the reference sink is off, so the assist stops at the first leg current and resumes\n"
           "as vbn rises. It follows the feed rather than running ahead of it.", 2400, -960, 0.25)
mos("pmos", f"M{index}", 2400, -400, switch("1u"), dict(s="vdd", g="off", d="sense_source", b="vdd"),
    "cut, carries a quarter of the leg current")
mos("pmos", f"M{index + 1}", 2400, -280, PMOS_UNIT, dict(s="sense_source", g="pmid", d="sense", b="vdd"),
    "sense, a quarter of the output-side diode")
mos("nmos", f"M{index + 2}", 2400, -160, dict(w="5u", l="4u", ng=1), dict(d="sense", g="vbn", s="vss", b="vss"),
    "reference sink, an eighth of the unit, so the\nassist stops near 0.6 of the leg current")
mos("nmos", f"M{index + 3}", 2400, -40, switch("1u"), dict(d="sense", g="off", s="vss", b="vss"),
    "holds sense low in power-down, so the assist starts on")
mos("pmos", f"M{index + 4}", 3200, -400, switch("1u"), dict(s="vdd", g="off", d="assist_source", b="vdd"),
    "cut")
mos("pmos", f"M{index + 5}", 3200, -280, dict(w="2u", l="1u", ng=1), dict(s="assist_source", g="vpg", d="assist", b="vdd"),
    "weak pull-up of assist, a tenth of the unit")
mos("pmos", f"M{index + 6}", 3200, -160, switch("1u"), dict(s="vdd", g="on", d="assist", b="vdd"),
    "holds assist high in power-down, so the pull-down starts at once")
mos("nmos", f"M{index + 7}", 3200, -40, dict(w="1u", l="0.5u", ng=1), dict(d="assist", g="sense", s="assist_drain", b="vss"),
    "turns the assist off once sense rises")
mos("nmos", f"M{index + 8}", 3200, 80, dict(w="1u", l="2u", ng=1), dict(d="vabp", g="assist", s="assist_drain", b="vss"),
    "pull-down, 2 um long to limit its current, so that vabp\ndoes not run ahead of the feeds of a class-AB stage")
mos("nmos", f"M{index + 9}", 3200, 200, switch("1u"), dict(d="assist_limit", g="on", s="vss", b="vss"),
    "cut of the pull-down, minimum width for low leakage")

# clamps of the inner nodes
# With en low nothing drives pmid or pfeedmid, and the clamps on the lines couple them beyond the
# rails, where they stay. pmid sat up to 0.2 V above vdd and held the vabp sense off at the next enable.
index += 10
mos("pmos", f"M{index}", 2000, -760, switch("1u"), dict(s="vdd", g="on", d="pmid", b="vdd"),
    "holds pmid at vdd in power-down")
mos("nmos", f"M{index + 1}", 2400, -760, switch("1u"), dict(d="pfeedmid", g="off", s="vss", b="vss"),
    "holds pfeedmid at vss in power-down")

# The pull-down fired at once at enable and took vabp to its first leg current within 20 ns, while vabn
# was still low. At ss, -40 C and 1.32 V the stage's floating PMOS then opened ahead of its NMOS and the
# stage peaked at 1.27 times its quiescent current. A mirror of the vabn leg's output-side diode now
# limits the pull-down, so vabp can only fall as fast as the vabn leg comes up.
mos("nmos", f"M{index + 2}", 3200, 320, dict(w="4u", l="1u", ng=1), dict(d="assist_drain", g="nmid", s="assist_limit", b="vss"),
    "limit of the pull-down, a copy of the vabn leg's output-side diode")

sheet.write(out)
