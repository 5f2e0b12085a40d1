# Placement helpers for the *_sch.py scripts
PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
}


# mirror units shared by every cell and by the users' devices
# The NMOS unit is four 10 um fingers, because the kit's model covers at most 10 um per finger.
NMOS_UNIT = {"w": "40u", "l": "4u", "ng": 4}
PMOS_UNIT = {"w": "20u", "l": "1u", "ng": 2}


class Schematic:
    def __init__(self, script):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.label_count = 0
        self.text(f"Written by {script}, edit the script rather than this file", -500, -1040, 0.3)

    def text(self, body, x, y, size=0.2):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def symbol(self, name, x, y, attributes, flip=0):
        self.lines.append(f"C {{{name}}} {x} {y} 0 {flip} {{{attributes}}}")

    def label(self, x, y, net, right):
        self.label_count += 1
        self.symbol("lab_pin.sym", x, y, f"name=l{self.label_count} lab={net}", 1 if right else 0)

    def ports(self, ports):
        for index, (kind, net) in enumerate(ports):
            self.symbol(f"{kind}.sym", -500, -600 + 20 * index, f"name=p{index + 1} lab={net}")

    def mos(self, kind, name, x, y, w, l, nets, note, ng=1):
        model = f"sg13_lv_{kind}"
        self.symbol(f"sg13g2_pr/{model}.sym", x, y,
                    f"name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X")
        self.text(note, x + 140, y - 10)
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            self.label(x + dx, y + dy, net, pin != "g")

    def nmos(self, name, x, y, d, g, s, w, l, note, ng=1):
        self.mos("nmos", name, x, y, w, l, {"d": d, "g": g, "s": s, "b": "vss"}, note, ng)

    def pmos(self, name, x, y, s, g, d, w, l, note, ng=1):
        self.mos("pmos", name, x, y, w, l, {"s": s, "g": g, "d": d, "b": "vdd"}, note, ng)

    def unit_n(self, name, x, y, d, g, s, note):
        self.nmos(name, x, y, d, g, s, NMOS_UNIT["w"], NMOS_UNIT["l"], note, NMOS_UNIT["ng"])

    def unit_p(self, name, x, y, s, g, d, note):
        self.pmos(name, x, y, s, g, d, PMOS_UNIT["w"], PMOS_UNIT["l"], note, PMOS_UNIT["ng"])

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
