"""xschem text for the oscillator core and bank, a net label on every pin"""

from generator import origin_note

Z1, Z2 = 0.34, 0.38

PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "two": {"p": (0, -30), "m": (0, 30)},
}
MOS_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"


def junctions(w, ng):
    """Source and drain areas (pm^2 -> p) and perimeters (um) from a finger layout guess."""
    wf = w / ng
    if ng == 1:
        a, p = wf * Z1, 2 * (wf + Z1)
        return a, a, p, p
    if ng % 2:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    a_s = wf * (2 * Z1 + (ng - 2) / 2 * Z2)
    a_d = wf * Z2 / 2 * ng
    p_s = 2 * (wf * (2 + (ng - 2) / 2) + 2 * Z1 + (ng - 2) / 2 * Z2)
    p_d = (wf + Z2) * ng
    return a_s, a_d, p_s, p_d


def um(value):
    return f"{value:.4g}u"


class Schematic:
    def __init__(self, note_at):
        self.lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      origin_note(*note_at)]
        self.count = 0

    def label(self, x, y, net):
        self.count += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.count} lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def port(self, kind, x, y, net):
        self.count += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.count} lab={net}}}")

    def mos(self, kind, name, x, y, d, g, s, b, w, l, ng, reason, rfmode=False):
        a_s, a_d, p_s, p_d = junctions(w, ng)
        fmt = MOS_FORMAT + (" rfmode=1" if rfmode else "")
        model = f"sg13_lv_{kind}"
        self.lines.append(
            f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={um(l)} w={um(w)} ng={ng} m=1 model={model} "
            f"spiceprefix=X as={a_s:.4g}p ad={a_d:.4g}p ps={um(p_s)} pd={um(p_d)}\nformat=\"{fmt}\"}}")
        for pin, net in (("d", d), ("g", g), ("s", s), ("b", b)):
            dx, dy = PINS[kind][pin]
            self.label(x + dx, y + dy, net)
        self.text(x + 40, y - 20, f"{name}: {reason}")

    def res(self, name, x, y, p, m, w, l, reason):
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={um(w)} l={um(l)} model=rppd body=vss "
                          f"spiceprefix=X b=0 m=1}}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        self.text(x + 20, y - 10, f"{name}: {reason}")

    def cap(self, name, x, y, p, m, w, l, reason, count=1):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={um(w)} l={um(l)} "
                          f"m={count} spiceprefix=X}}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        self.text(x + 20, y - 10, f"{name}: {reason}")

    def wire(self, name, x, y, p, m, value, reason):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        self.text(x + 20, y - 10, f"{name}: {reason}")

    def inverter(self, name, x, y, a, y_out, vdd, vss, wn, wp, reason):
        self.mos("pmos", f"MP{name}", x, y, y_out, a, vdd, vdd, wp, 0.13, 1, reason)
        self.mos("nmos", f"MN{name}", x, y + 100, y_out, a, vss, vss, wn, 0.13, 1, reason)

    def gate_pair(self, name, x, y, a, b, n_gate, p_gate, vdd, vss, wn, wp, reason):
        """Transmission gate between a and b, on when n_gate is high and p_gate low."""
        self.mos("nmos", f"MN{name}", x, y, a, n_gate, b, vss, wn, 0.13, 1, reason)
        self.mos("pmos", f"MP{name}", x, y + 100, a, p_gate, b, vdd, wp, 0.13, 1, reason)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
