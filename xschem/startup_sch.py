# Writes startup.sch next to this script, or into --folder
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import Schematic  # noqa: E402

SENSE_W = "10u"
SENSE_L = "4u"

parser = argparse.ArgumentParser()
parser.add_argument("--sense-width", default=SENSE_W)
parser.add_argument("--sense-length", default=SENSE_L)
parser.add_argument("--folder", default=os.path.dirname(os.path.abspath(__file__)))
args = parser.parse_args()

sheet = Schematic("startup_sch.py")

# ports
sheet.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "on"), ("ipin", "off"), ("iopin", "vpg"),
             ("iopin", "vng")])

sheet.text("Start-up for bmr. While vng is low, the weak pull-up raises kick and M5 pulls vpg down until\n"
           "the reference runs. Once vng is up, M3 holds kick near vss and only the pull-up current flows.\n"
           "M3 has the length of the NMOS unit so that its threshold tracks M1 of bmr over the corners.\n"
           "A sense device of L = 1u has a higher threshold than the unit and loses at tt and slow_cold.",
           -500, -960, 0.25)

# pull-up
sheet.pmos("M1", 0, -200, "vdd", "off", "pull", "0.15u", "0.13u", "cut, minimum size")
sheet.pmos("M2", 0, -80, "pull", "off", "kick", "0.15u", "15u",
           "weak pull-up, well under 1 uA. Its length sets how soon the kick starts.")

# sense and hold
sheet.nmos("M3", 0, 40, "kick", "vng", "vss", args.sense_width, args.sense_length,
           "sense, of the unit's length so that its threshold follows M1")
sheet.nmos("M4", 800, 40, "kick", "off", "vss", "0.15u", "0.13u", "holds kick low in power-down")

# injector
sheet.nmos("M5", 1600, -80, "vpg", "kick", "inject", "0.5u", "2u",
           "injector, pulls vpg down while vng is low.\nIts 2 um length bounds the kick, so that vpg is not pulled far past its final value.")
sheet.nmos("M6", 1600, 40, "inject", "on", "vss", "0.5u", "0.13u", "cut, minimum length")

sheet.write(os.path.join(args.folder, "startup.sch"))
