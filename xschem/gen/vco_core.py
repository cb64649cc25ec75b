from generator import output_folder, overrides
from vco_sheet import Schematic

P = dict(wn=72, ngn=36, wp=192, ngp=96, wt=720, ngt=120, lt=0.3, wd=12, ngd=2)
for arg in overrides():
    key, value = arg.split("=")
    P[key] = float(value) if "." in value else int(value)

s = Schematic(note_at=(-600, -480))
s.port("opin", -600, -400, "outp")
s.port("opin", -600, -370, "outn")
s.port("ipin", -600, -340, "ibias")
s.port("iopin", -600, -310, "vdd")
s.port("iopin", -600, -280, "vss")

s.mos("nmos", "MNB", -400, 200, "ibias", "ibias", "vss", "vss", 4, 1, 2, "50 uA diode, long for matching")
s.mos("nmos", "MNM", -200, 200, "pd", "ibias", "vss", "vss", 4, 1, 2, "copies 50 uA, same as MNB")
s.mos("pmos", "MPD", -200, -100, "pd", "pd", "vdd", "vdd", P["wd"], P["lt"], P["ngd"], "tail reference, 6 um fingers as MPT")
s.res("RF", 0, -100, "pd", "tg", 0.5, 48.4, "25 kOhm gate filter")
s.cap("CF", 150, -100, "tg", "vdd", 50, 50, "3.8 pF to vdd, 1.7 MHz with RF")
s.mos("pmos", "MPT", 300, -300, "vt", "tg", "vdd", "vdd", P["wt"], P["lt"], P["ngt"], "60 x MPD for 3 mA")
s.cap("CT", 600, -300, "vt", "vss", 36, 36, "2 pF tail filter, 7 Ohm at 12 GHz")
s.mos("pmos", "MP1", 300, 0, "outp", "outn", "vt", "vt", P["wp"], 0.13, P["ngp"], "low Vsg so the core starts at ss, -40 C, 1.14 V; well on vt")
s.mos("pmos", "MP2", 600, 0, "outn", "outp", "vt", "vt", P["wp"], 0.13, P["ngp"], "as MP1")
s.mos("nmos", "MN1", 300, 300, "outp", "outn", "vss", "vss", P["wn"], 0.13, P["ngn"], "low Vgs so the core starts at ss, -40 C, 1.14 V")
s.mos("nmos", "MN2", 600, 300, "outn", "outp", "vss", "vss", P["wn"], 0.13, P["ngn"], "as MN1")
s.wire("Cwire_outp", 900, 0, "outp", "vss", "8f", "100 um tank strap")
s.wire("Cwire_outn", 1000, 0, "outn", "vss", "8f", "100 um tank strap")
s.write(output_folder() / "vco_core.sch")
