"""xschem text for the support blocks: a lab_pin label on every pin, a size note beside each device"""

from generator import origin_note

Z1 = 0.34  # end diffusion length, um (kit layout rule)
Z2 = 0.38  # shared diffusion length, um


def junctions(w, ng):
    """Source and drain areas (um2) and perimeters (um) for a fingered layout guess, same rule as the kit."""
    wf = max(w / ng, 0.15)
    if ng % 2:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    a_s = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    a_d = wf * Z2 / 2 * ng
    p_s = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    p_d = (wf + Z2) * ng
    return a_s, a_d, p_s, p_d


def num(x):
    return f"{x:.4g}"


class Sheet:
    def __init__(self, ports):
        self.ports = ports  # (name, kind) with kind in ipin opin iopin
        self.items = []
        self.slot = 0
        self.label = 0
        self.texts = []

    def place(self):
        col, row = self.slot % 6, self.slot // 6
        self.slot += 1
        return 400 * col, 300 * row

    def lab(self, x, y, net):
        self.label += 1
        return f"C {{lab_pin.sym}} {x} {y} 0 1 {{name=l{self.label} lab={net}}}"

    def note(self, x, y, text):
        return f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}"

    def mos(self, kind, name, d, g, s, b, w, l, ng=1, m=1, note=""):
        x, y = self.place()
        a_s, a_d, p_s, p_d = junctions(w, ng)
        if kind == "pmos":  # the PMOS symbol has its source on top
            pins = [(20, -30, s), (-20, 0, g), (20, 30, d), (20, 0, b)]
        else:
            pins = [(20, -30, d), (-20, 0, g), (20, 30, s), (20, 0, b)]
        fmt = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
        lines = [f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={num(l)}u w={num(w)}u ng={ng} m={m} "
                 f"model=sg13_lv_{kind} spiceprefix=X as={num(a_s)}p ad={num(a_d)}p ps={num(p_s)}u pd={num(p_d)}u\n"
                 f"format=\"{fmt}\"}}"]
        lines += [self.lab(x + px, y + py, net) for px, py, net in pins]
        lines.append(self.note(x + 70, y - 60, note))
        self.items += lines

    def nmos(self, *args, **kw):
        self.mos("nmos", *args, **kw)

    def pmos(self, *args, **kw):
        self.mos("pmos", *args, **kw)

    def rppd(self, name, p, n, w, l, note="", body="vss", m=1):
        x, y = self.place()
        self.items += [f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={num(w)}e-6 l={num(l)}e-6 model=rppd "
                       f"body={body} spiceprefix=X b=0 m={m}}}",
                       self.lab(x, y - 30, p), self.lab(x, y + 30, n), self.note(x + 50, y - 60, note)]

    def cmim(self, name, p, n, w, l, note="", m=1):
        x, y = self.place()
        self.items += [f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={num(w)}e-6 "
                       f"l={num(l)}e-6 spiceprefix=X m={m}}}",
                       self.lab(x, y - 30, p), self.lab(x, y + 30, n), self.note(x + 50, y - 60, note)]

    def wire(self, net, value, note="", other="vss"):
        x, y = self.place()
        self.items += [f"C {{capa.sym}} {x} {y} 0 0 {{name=Cwire_{net} m=1 value={value} footprint=1206 device=\"wire load\"}}",
                       self.lab(x, y - 30, net), self.lab(x, y + 30, other), self.note(x + 50, y - 60, note)]

    def text(self, text):
        x, y = self.place()
        self.texts.append(self.note(x, y, text))

    def write(self, path, title=""):
        out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}",
               origin_note(-400, -140)]
        for i, (port, kind) in enumerate(self.ports):
            out.append(f"C {{{kind}.sym}} -400 {40 * i} 0 0 {{name=p{i + 1} lab={port}}}")
        if title:
            out.append(f"T {{{title}}} -400 -80 0 0 0.4 0.4 {{}}")
        out += self.items + self.texts
        with open(path, "w") as handle:
            handle.write("\n".join(out) + "\n")
