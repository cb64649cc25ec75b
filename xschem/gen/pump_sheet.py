"""xschem text for the detector, pump and filter, labels placed exactly on pins"""

from generator import origin_note

STRIP = 0.3  # diffusion strip length per side of a finger, um (layout guess)
ROW = 220
COLUMN = 340


def junctions(w, ng):
    """as, ad, ps, pd (um, um^2) for ng fingers of total width w um; drain on the inner strips."""
    finger = w / ng
    strips = ng + 1
    drains = ng // 2 if ng % 2 == 0 else (ng + 1) // 2
    sources = strips - drains
    area = lambda n: n * finger * STRIP
    perimeter = lambda n: n * 2 * (finger + STRIP)
    return area(sources), area(drains), perimeter(sources), perimeter(drains)


def num(x):
    return f"{x:.4g}"


class Sheet:
    def __init__(self, ports):
        self.ports = ports
        self.items = []
        self.count = 0
        self.labels = 0

    def place(self):
        column, row = self.count % 6, self.count // 6
        self.count += 1
        return 200 + column * COLUMN, 200 + row * ROW

    def label(self, x, y, net, flip):
        self.labels += 1
        self.items.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def text(self, x, y, words):
        self.items.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, name, kind, d, g, s, b, w, l, ng, reason):
        x, y = self.place()
        as_, ad, ps, pd = junctions(w, ng)
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        self.items.append(
            f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={num(l)}u w={num(w)}u ng={ng} m=1 model={model} "
            f"spiceprefix=X as={num(as_)}p ad={num(ad)}p ps={num(ps)}u pd={num(pd)}u\n"
            'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}')
        if kind == "n":
            dy, sy = -30, 30
        else:
            dy, sy = 30, -30
        self.label(x + 20, y + dy, d, 1)
        self.label(x - 20, y, g, 0)
        self.label(x + 20, y + sy, s, 1)
        self.label(x + 20, y, b, 1)
        self.text(x + 60, y - 60, reason)

    def res(self, name, p, m, w, l, reason):
        x, y = self.place()
        self.items.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={num(w)}e-6 l={num(l)}e-6 model=rppd "
                          f"body=vss spiceprefix=X b=0 m=1}}")
        self.label(x, y - 30, p, 1)
        self.label(x, y + 30, m, 1)
        self.text(x + 60, y - 60, reason)

    def cap(self, name, p, m, w, l, reason):
        x, y = self.place()
        self.items.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={num(w)}e-6 "
                          f"l={num(l)}e-6 m=1 spiceprefix=X}}")
        self.label(x, y - 30, p, 1)
        self.label(x, y + 30, m, 1)
        self.text(x + 60, y - 60, reason)

    def wire(self, net, value, reason, other="vss"):
        x, y = self.place()
        self.items.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=Cwire_{net} m=1 value={value}}}")
        self.label(x, y - 30, net, 1)
        self.label(x, y + 30, other, 1)
        self.text(x + 60, y - 60, reason)

    def inverter(self, name, a, y, wn, wp, reason, l=0.13, ngn=1, ngp=1, lp=None):
        self.mos(f"M{name}n", "n", y, a, "vss", "vss", wn, l, ngn, reason)
        self.mos(f"M{name}p", "p", y, a, "vdd", "vdd", wp, lp or l, ngp, reason)

    def write(self, path, title):
        head = ["v {xschem version=3.4.4 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        pins = []
        for index, (net, direction) in enumerate(self.ports):
            symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
            pins.append(f"C {{{symbol}}} 40 {200 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")
        body = [origin_note(40, 0), f"T {{{title}}} 40 60 0 0 0.4 0.4 {{}}"] + pins + self.items
        with open(path, "w") as handle:
            handle.write("\n".join(head + body) + "\n")
