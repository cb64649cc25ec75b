"""Device list of the CML to CMOS converter"""

from generator import origin_note, output_folder


def junction(w, ng):
    """as ad ps pd in um units for w um split in ng fingers (end strips 0.34 um, shared strips 0.38 um)."""
    wf = w / ng
    if ng == 1:
        a, p = 0.34 * w, w + 0.68
        return a, a, p, p
    drains = (ng + 1) // 2 if ng % 2 else ng // 2
    sources = ng + 1 - drains
    if ng % 2 == 0:
        ad = drains * wf * 0.38
        pd = drains * 0.76
        as_ = 2 * wf * 0.34 + (sources - 2) * wf * 0.38
        ps = 2 * (wf + 0.68) + (sources - 2) * 0.76
    else:
        ad = wf * 0.34 + (drains - 1) * wf * 0.38
        pd = (wf + 0.68) + (drains - 1) * 0.76
        as_ = wf * 0.34 + (sources - 1) * wf * 0.38
        ps = (wf + 0.68) + (sources - 1) * 0.76
    return as_, ad, ps, pd


PORTS = [("ipin", "inp"), ("ipin", "inn"), ("opin", "out"), ("ipin", "ibias"), ("iopin", "vdd"), ("iopin", "vss")]

# name, kind, d, g, s, b, w, ng, reason
MOS = [
    ("Mdiode", "nmos", "ibias", "ibias", "vss", "vss", 2, 1, "terminates the 50 uA"),
    ("Mbias_n", "nmos", "pbias", "ibias", "vss", "vss", 2, 1, "1:1 copy into the PMOS diode"),
    ("Mbias_p", "pmos", "pbias", "pbias", "vdd", "vdd", 2, 1, "sets the PMOS gate bias of each stage"),
    ("Mamp_p", "nmos", "amp_p", "gate_p", "vss", "vss", 4, 2, "same density as Mdrive_n, 50 uA/um"),
    ("Mpush_p", "pmos", "amp_p", "push_p", "vdd", "vdd", 8, 2, "4x Mbias_p: 200 uA at rest"),
    ("Mamp_n", "nmos", "amp_n", "gate_n", "vss", "vss", 4, 2, "same density as Mdrive_n, 50 uA/um"),
    ("Mpush_n", "pmos", "amp_n", "push_n", "vdd", "vdd", 8, 2, "4x Mbias_p: 200 uA at rest"),
    ("Mdrive_n", "nmos", "drive", "amp_p", "vss", "vss", 3, 2, "3/4 of Mamp_p: 150 uA at rest"),
    ("Mdrive_p", "pmos", "drive", "drive_gate", "vdd", "vdd", 6, 2, "3x Mbias_p: 150 uA, equal to Mdrive_n"),
    ("Mout_n", "nmos", "out", "drive", "vss", "vss", 3, 2, "drives 5.4 um of divider clock gates"),
    ("Mout_p", "pmos", "out", "drive", "vdd", "vdd", 6, 2, "drives 5.4 um of divider clock gates"),
]
# symbol, name, top, bottom, properties, reason
TWO = [
    ("cap_cmim", "Ccouple_p", "inp", "gate_p", "model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X", "96 fF, 2.4 ns with Rfeedback"),
    ("cap_cmim", "Ccouple_n", "inn", "gate_n", "model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X", "96 fF, 2.4 ns with Rfeedback"),
    ("rppd", "Rfeedback_p", "gate_p", "amp_p", "w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1", "25 kOhm, gate at the stage's own level"),
    ("rppd", "Rfeedback_n", "gate_n", "amp_n", "w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1", "25 kOhm, gate at the stage's own level"),
    ("cap_cmim", "Cpush_p", "inp", "push_p", "model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X", "96 fF, same as Ccouple"),
    ("cap_cmim", "Cpush_n", "inn", "push_n", "model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X", "96 fF, same as Ccouple"),
    ("rppd", "Rpush_p", "push_p", "pbias", "w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1", "25 kOhm, gate held at pbias"),
    ("rppd", "Rpush_n", "push_n", "pbias", "w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1", "25 kOhm, gate held at pbias"),
    ("cap_cmim", "Cdrive", "amp_p", "drive_gate", "model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X", "54 fF, 2.7 ns with Rdrive"),
    ("rppd", "Rdrive", "drive_gate", "pbias", "w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1", "50 kOhm, light load on amp_p"),
    ("capa", "Cwire_pbias", "pbias", "vss", "value=3f m=1", "30 um to five gates"),
    ("capa", "Cwire_gate_p", "gate_p", "vss", "value=2f m=1", "short, next to the coupling cap"),
    ("capa", "Cwire_gate_n", "gate_n", "vss", "value=2f m=1", "short, next to the coupling cap"),
    ("capa", "Cwire_push_p", "push_p", "vss", "value=2f m=1", "short, next to the coupling cap"),
    ("capa", "Cwire_push_n", "push_n", "vss", "value=2f m=1", "short, next to the coupling cap"),
    ("capa", "Cwire_amp_p", "amp_p", "vss", "value=2f m=1", "20 um"),
    ("capa", "Cwire_amp_n", "amp_n", "vss", "value=2f m=1", "20 um"),
    ("capa", "Cwire_drive_gate", "drive_gate", "vss", "value=1f m=1", "short, next to the coupling cap"),
    ("capa", "Cwire_drive", "drive", "vss", "value=2f m=1", "20 um"),
    ("capa", "Cwire_out", "out", "vss", "value=2f m=1", "20 um to the first divider stage"),
]

lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}",
         origin_note(-200, -260)]
for k, (sym, lab) in enumerate(PORTS):
    lines.append(f"C {{{sym}.sym}} -200 {40 * k} 0 0 {{name=p{k + 1} lab={lab}}}")
lines.append("T {CML to CMOS converter} -200 -80 0 0 0.4 0.4 {}")
lines.append("T {Each PMOS gate is AC-coupled and held at pbias, each NMOS gate at its own drain level.\n"
             "At slow-cold the two thresholds add up to nearly vdd, so one shared gate bias starves both devices.\n"
             "The amp_n side only loads inn as the amp_p side loads inp.} 300 -200 0 0 0.3 0.3 {}")
label = 0


def pin(x, y, net, flip):
    global label
    label += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label} lab={net}}}")


slots = [(100 + 340 * (i % 5), 40 + 220 * (i // 5)) for i in range(len(MOS) + len(TWO))]
for (name, kind, d, g, s, b, w, ng, why), (x, y) in zip(MOS, slots):
    a, ad, p, pd = junction(w, ng)
    lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l=0.13u w={w:g}u ng={ng} m=1 "
                 f"model=sg13_lv_{kind} spiceprefix=X as={a:.4g}p ad={ad:.4g}p ps={p:.4g}u pd={pd:.4g}u\n"
                 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}')
    top, bottom = (d, s) if kind == "nmos" else (s, d)
    # the PMOS symbol has its source on top
    pin(x + 20, y - 30, top, 1)
    pin(x - 20, y, g, 0)
    pin(x + 20, y + 30, bottom, 1)
    pin(x + 20, y, b, 1)
    lines.append(f"T {{{why}}} {x - 40} {y + 50} 0 0 0.2 0.2 {{}}")
for (sym, name, top, bottom, props, why), (x, y) in zip(TWO, slots[len(MOS):]):
    path = "capa.sym" if sym == "capa" else f"sg13g2_pr/{sym}.sym"
    lines.append(f"C {{{path}}} {x} {y} 0 0 {{name={name} {props}}}")
    pin(x, y - 30, top, 1)
    pin(x, y + 30, bottom, 1)
    lines.append(f"T {{{why}}} {x - 40} {y + 50} 0 0 0.2 0.2 {{}}")

(output_folder() / "cml2cmos.sch").write_text("\n".join(lines) + "\n")
