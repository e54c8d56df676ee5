"""Types out an xschem schematic from a device list: every pin gets a net label, no wires."""

PINS = {
    "sg13g2_pr/sg13_lv_nmos.sym": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "sg13g2_pr/sg13_lv_pmos.sym": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "sg13g2_pr/rhigh.sym": {"p": (0, -30), "m": (0, 30)},
    "sg13g2_pr/cap_cmim.sym": {"plus": (0, -30), "minus": (0, 30)},
    "sg13g2_pr/isolbox.sym": {"isosub": (0, -60), "nwell": (0, 0), "sub": (0, 60)},
    "capa.sym": {"p": (0, -30), "m": (0, 30)},
}

# kit standard-cell symbols, pin offsets from the symbol origin
CELL_PINS = {
    "inv_1": {"A": (-40, 0), "Y": (40, 0)},
    "buf_1": {"A": (-40, 0), "X": (40, 0)},
    "buf_2": {"A": (-40, 0), "X": (40, 0)},
    "nor2_1": {"A": (-60, -20), "B": (-60, 20), "Y": (60, 0)},
    "nor3_1": {"A": (-60, -40), "B": (-60, 0), "C": (-60, 40), "Y": (60, 0)},
}

HEADER = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Schematic:
    def __init__(self, ports, note):
        self.lines = [HEADER.rstrip("\n")]
        self.count = 0
        self.text(note, -400, -200)
        for row, (name, direction) in enumerate(ports):
            sym = {"in": "ipin.sym", "out": "opin.sym"}.get(direction, "iopin.sym")
            self.lines.append(f"C {{{sym}}} -400 {-150 + 20 * row} 0 0 {{name=p{row} lab={name}}}")
        self.labels = len(ports)
        self.cells = 0

    def text(self, words, x, y):
        words = words.replace("{", "(").replace("}", ")")
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def place(self, symbol, attrs, nets, why):
        """Place one device in the next grid slot, label its pins and write the reason beside it."""
        x = 300 * (self.count % 8)
        y = 250 * (self.count // 8)
        self.count += 1
        body = " ".join(f"{key}={value}" for key, value in attrs.items())
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{body}}}")
        for pin, (dx, dy) in PINS[symbol].items():
            self.labels += 1
            self.lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {1 if dx >= 0 else 0} "
                              f"{{name=l{self.labels} sig_type=std_logic lab={nets[pin]}}}")
        self.text(why, x + 40, y + 40)

    def mos(self, kind, name, d, g, s, b, w, l, ng, why):
        self.place(f"sg13g2_pr/sg13_lv_{kind}.sym",
                   {"name": name, "l": l, "w": w, "ng": ng, "m": 1,
                    "model": f"sg13_lv_{kind}", "spiceprefix": "X"},
                   {"d": d, "g": g, "s": s, "b": b}, why)

    def rhigh(self, name, p, m, body, w, l, why):
        self.place("sg13g2_pr/rhigh.sym",
                   {"name": name, "w": w, "l": l, "model": "rhigh", "body": body,
                    "spiceprefix": "X", "b": 0, "m": 1},
                   {"p": p, "m": m}, why)

    def cmim(self, name, plus, minus, w, l, why):
        self.place("sg13g2_pr/cap_cmim.sym",
                   {"name": name, "model": "cap_cmim", "w": w, "l": l, "m": 1, "spiceprefix": "X"},
                   {"plus": plus, "minus": minus}, why)

    def isolbox(self, name, isosub, nwell, sub, w, l, why):
        self.place("sg13g2_pr/isolbox.sym",
                   {"name": name, "model": "isolbox", "w": w, "l": l, "spiceprefix": "X"},
                   {"isosub": isosub, "nwell": nwell, "sub": sub}, why)

    def stdcell(self, cell, name, nets, why):
        """Place a kit standard cell in a row of its own above the devices."""
        x = 300 * (self.cells % 6)
        y = -700 - 200 * (self.cells // 6)
        self.cells += 1
        self.lines.append(f"C {{sg13g2_stdcells/sg13g2_{cell}.sym}} {x} {y} 0 0 "
                          f"{{name={name} VDD=vdd VSS=vss prefix=sg13g2_ }}")
        for pin, (dx, dy) in CELL_PINS[cell].items():
            self.labels += 1
            self.lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {1 if dx >= 0 else 0} "
                              f"{{name=l{self.labels} sig_type=std_logic lab={nets[pin]}}}")
        self.text(why, x - 40, y + 50)

    def wire_load(self, name, net, value):
        self.place("capa.sym", {"name": name, "m": 1, "value": value, "footprint": "none",
                                "device": "capacitor"},
                   {"p": net, "m": "vss"}, "estimated wire load")

    def write(self, path):
        with open(path, "w") as out:
            out.write("\n".join(self.lines) + "\n")
