"""xschem text for the divider leaves, labels placed on the pins"""

from generator import origin_note

END = 0.34   # um, end diffusion with contact
INNER = 0.38  # um, shared diffusion between two gates


def junction(w, ng):
    """as, ad, ps, pd in um^2 / um for a finger layout; drain inside when ng is even."""
    wf = w / ng
    n_drain = (ng + 1) // 2 if ng % 2 else ng // 2
    n_source = ng + 1 - n_drain
    # end regions: with ng even both ends are source; ng odd one each
    if ng % 2 == 0:
        s_end, d_end = 2, 0
    else:
        s_end, d_end = 1, 1

    def region(n, ends):
        inner = n - ends
        area = wf * (ends * END + inner * INNER)
        perim = ends * (2 * END + wf) + inner * 2 * INNER
        return area, perim

    a_s, p_s = region(n_source, s_end)
    a_d, p_d = region(n_drain, d_end)
    return a_s, a_d, p_s, p_d


PIN = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "rppd": {"p": (0, -30), "m": (0, 30)},
    "cmim": {"p": (0, -30), "m": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}
SYM = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym", "rppd": "sg13g2_pr/rppd.sym",
       "cmim": "sg13g2_pr/cap_cmim.sym", "capa": "capa.sym"}
FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'


def fmt(x):
    return f"{x:.4g}"


def schematic(ports, devices, title):
    out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}",
           origin_note(-200, -140)]
    label = 0

    def lab(x, y, net, right):
        nonlocal label
        label += 1
        flip = 1 if right else 0
        out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label} lab={net}}}")

    for k, (kind, net) in enumerate(ports):
        sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[kind]
        out.append(f"C {{{sym}}} -200 {k * 40} 0 0 {{name=p{k + 1} lab={net}}}")
    out.append(f"T {{{title}}} -200 -80 0 0 0.4 0.4 {{}}")
    columns = 5
    for k, dev in enumerate(devices):
        kind, name, nets, params, note = dev
        x = 100 + (k % columns) * 340
        y = 40 + (k // columns) * 220
        if kind in ("nmos", "pmos"):
            w, l, ng = params["w"], params["l"], params.get("ng", 1)
            a_s, a_d, p_s, p_d = junction(w, ng)
            model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
            attrs = (f"name={name} l={fmt(l)}u w={fmt(w)}u ng={ng} m=1 model={model} spiceprefix=X "
                     f"as={fmt(a_s)}p ad={fmt(a_d)}p ps={fmt(p_s)}u pd={fmt(p_d)}u\n{FORMAT}")
        elif kind == "rppd":
            attrs = f"name={name} w={fmt(params['w'])}e-6 l={fmt(params['l'])}e-6 model=rppd body=vss spiceprefix=X b=0 m=1"
        elif kind == "cmim":
            attrs = f"name={name} model=cap_cmim w={fmt(params['w'])}e-6 l={fmt(params['l'])}e-6 m=1 spiceprefix=X"
        else:
            attrs = f"name={name} value={params['value']} m=1"
        out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, net in nets.items():
            dx, dy = PIN[kind][pin]
            lab(x + dx, y + dy, net, dx >= 0)
        out.append(f"T {{{note}}} {x - 40} {y + 50} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def n(name, d, g, s, w, l, ng, note, b="vss"):
    return ("nmos", name, {"d": d, "g": g, "s": s, "b": b}, {"w": w, "l": l, "ng": ng}, note)


def p(name, d, g, s, w, l, ng, note, b="vdd"):
    return ("pmos", name, {"d": d, "g": g, "s": s, "b": b}, {"w": w, "l": l, "ng": ng}, note)


def r(name, a, b, w, l, note):
    return ("rppd", name, {"p": a, "m": b}, {"w": w, "l": l}, note)


def c(name, a, b, w, l, note):
    return ("cmim", name, {"p": a, "m": b}, {"w": w, "l": l}, note)


def wire(net, value, note):
    return ("capa", f"Cwire_{net}", {"p": net, "m": "vss"}, {"value": value}, note)
