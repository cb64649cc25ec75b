from generator import output_folder, overrides
from vco_sheet import Schematic

P = dict(wv=8.0, lv=0.2, ngv=4, wv0=9.4, ngv0=4, cc=9.4, cu=4.1, wsu=15.5, irep=10.0, rg=77.0, cfx=0.0, trim=2.4, wrep=2.0, wpr=48.0, cc0=10.2, reference="t68")
for arg in overrides():
    key, value = arg.split("=")
    P[key] = value if key == "reference" else float(value)
P["ngv"], P["ngv0"] = int(P["ngv"]), int(P["ngv0"])

s = Schematic(note_at=(-1200, -1080))
ports = ["outp", "outn", "vctrl"] + [f"band{k}" for k in range(5)] + [f"seg{k}" for k in range(7)] + ["fallback", "ibias", "vdd", "vss"]
kinds = {"outp": "iopin", "outn": "iopin", "vdd": "iopin", "vss": "iopin"}
for index, name in enumerate(ports):
    s.port(kinds.get(name, "ipin"), -1200, -1000 + 30 * index, name)

# Binary bank
for k in range(5):
    x = 200 + 700 * k
    y = -1200
    weight = 2 ** k
    side = round(((P["cu"] ** 2 * 1.5 + P["trim"] / weight) / 1.5) ** 0.5, 2)
    s.cap(f"CBP{k}", x, y, "outp", f"bp{k}", side, side, f"{weight} unit{'s' if weight > 1 else ''} of {side} um, trimmed for fixed switch parasitics", count=weight)
    s.cap(f"CBN{k}", x + 150, y, "outn", f"bn{k}", side, side, f"as CBP{k}", count=weight)
    s.mos("nmos", f"MSW{k}", x, y + 200, f"bp{k}", f"on{k}", f"bn{k}", "vss", P["wsu"] * weight, 0.13, 2 * weight,
          f"on-state Q over 30 at 6 GHz at slow, {P['wsu'] / 2:.3g} um fingers")
    s.res(f"RBP{k}", x, y + 400, f"bp{k}", f"off{k}", 0.5, 40, "21 kOhm, biases switch off state")
    s.res(f"RBN{k}", x + 150, y + 400, f"bn{k}", f"off{k}", 0.5, 40, "as RBP")
    s.inverter(f"I{k}", x + 350, y + 200, f"band{k}", f"on{k}", "vdd", "vss", 1, 2, "drives switch gate, DC only")
    s.inverter(f"O{k}", x + 350, y + 450, f"on{k}", f"off{k}", "vdd", "vss", 0.5, 1, "bias for switch drain and source")

# Varactor segments
s.inverter("FB", -800, 600, "fallback", "fallback_n", "vdd", "vss", 0.5, 1, "local copy of fallback")
s.inverter("FA", -800, 850, "fallback_n", "follow", "vdd", "vss", 0.5, 1, "local copy of fallback")
for k in range(8):
    x = 200 + 600 * k
    y = 0
    control = "vctrl" if k == 0 else f"ctl{k}"
    w, ng = (P["wv0"], P["ngv0"]) if k == 0 else (P["wv"], P["ngv"])
    coupling = P["cc0"] if k == 0 else P["cc"]
    s.cap(f"CCP{k}", x, y, "outp", f"gp{k}", coupling, coupling, "5.8x varactor Cmax at 1.2 V Vgs")
    s.cap(f"CCN{k}", x + 150, y, "outn", f"gn{k}", coupling, coupling, "as CCP")
    reason = "7/6 of a switched segment, code overlap over 1.2" if k == 0 else "quarter band step over 0.45 to 0.75 V"
    s.mos("nmos", f"MVP{k}", x, y + 200, control, f"gp{k}", control, "vss", w, P["lv"], ng, reason, rfmode=True)
    s.mos("nmos", f"MVN{k}", x + 150, y + 200, control, f"gn{k}", control, "vss", w, P["lv"], ng,
          "as MVP", rfmode=True)
    s.res(f"RGP{k}", x, y + 400, f"gp{k}", "vgate", 0.5, P["rg"], "gate bias, light load on tank")
    s.res(f"RGN{k}", x + 150, y + 400, f"gn{k}", "vgate", 0.5, P["rg"], "as RGP")
    if k == 0:
        continue
    bit = f"seg{k - 1}"
    s.inverter(f"S{k}", x, y + 550, bit, f"seg_n{k}", "vdd", "vss", 0.5, 1, "selector drive")
    s.gate_pair(f"H{k}", x + 200, y + 550, "tap_hi", f"mux{k}", bit, f"seg_n{k}", "vdd", "vss", 1, 2, "DC path only")
    s.gate_pair(f"L{k}", x + 200, y + 800, "tap_lo", f"mux{k}", f"seg_n{k}", bit, "vdd", "vss", 1, 2, "DC path only")
    s.gate_pair(f"T{k}", x + 400, y + 550, f"mux{k}", control, "fallback_n", "follow", "vdd", "vss", 1, 2, "DC path only")
    s.gate_pair(f"V{k}", x + 400, y + 800, "vctrl", control, "follow", "fallback_n", "vdd", "vss", 1, 2, "DC path only")

# Taps from one divider of equal units
nodes = ["vdd", "d1", "d2", "t75", P["reference"], "t60", "t45", "d6", "d7", "vss"]
lengths = [14.2, 14.2, 14.2, 7.0, 7.0, 14.2, 14.2, 14.2, 14.2]
for index in range(9):
    reason = "7.5 kOhm unit, 20 uA string" if lengths[index] > 10 else "half unit, replica reference tap"
    s.res(f"RD{index}", -800 + 120 * index, 1400, nodes[index], nodes[index + 1], 0.5, lengths[index], reason)
s.res("RFH", -800, 1700, "t75", "tap_hi", 0.5, 96, "50 kOhm tap filter")
s.cap("CFH", -650, 1700, "tap_hi", "vss", 52, 52, "4 pF, 0.8 MHz with RFH")
s.res("RFL", -400, 1700, "t45", "tap_lo", 0.5, 96, "50 kOhm tap filter")
s.cap("CFL", -250, 1700, "tap_lo", "vss", 52, 52, "4 pF, 0.8 MHz with RFL")
s.cap("CFM", 0, 1700, P["reference"], "vss", 30, 30, "1.4 pF, holds replica source")

# Gate bias replica
ratio = 50 / P["irep"]
s.mos("nmos", "MNB", -800, 2100, "ibias", "ibias", "vss", "vss", 10, 1, 10, "50 uA diode, 1 um fingers")
fingers = max(1, round(10 / ratio))
s.mos("nmos", "MNR", -600, 2100, "rep_p", "ibias", "vss", "vss", 10 / ratio, 1, fingers, f"{P['irep']:.3g} uA, 1/{ratio:.3g} of MNB")
s.mos("pmos", "MPRD", -600, 1900, "rep_p", "rep_p", "vdd", "vdd", P["wpr"], 1, 8, "deep weak inversion, saturated at 80 mV")
s.mos("pmos", "MPRS", -400, 1900, "vrep", "rep_p", "vdd", "vdd", P["wpr"], 1, 8, "as MPRD, gate bias sits 0.1 V below vdd")
s.mos("nmos", "MREP", -400, 2100, "vrep", "vrep", P["reference"], "vss", P["wrep"], P["lv"], 1,
      "one varactor finger, 0.675 V tap plus Vgs", rfmode=True)
s.mos("nmos", "MNRET", -200, 2300, P["reference"], "ibias", "vss", "vss", 10 / ratio, 1, fingers, "returns replica current from the tap")
s.res("RFG", 0, 2100, "vrep", "vgate", 0.5, 96, "50 kOhm gate bias filter")
s.cap("CFG", 150, 2100, "vgate", "vss", 52, 52, "4 pF, 0.8 MHz with RFG")

if P["cfx"] > 0:
    s.cap("CFX", 1000, 2100, "outp", "outn", P["cfx"], P["cfx"], "fixed tank part, sets 6.7 GHz at band 31")
s.wire("Cwire_outp", 1200, 2100, "outp", "vss", "12f", "bank spans 300 um of tank")
s.wire("Cwire_outn", 1300, 2100, "outn", "vss", "12f", "bank spans 300 um of tank")
s.wire("Cwire_vctrl", 1400, 2100, "vctrl", "vss", "20f", "vctrl across the segments")
s.write(output_folder() / "vco_bank.sch")
