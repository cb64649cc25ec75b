from generator import output_folder, overrides
from support_sheet import Sheet

P = dict(beta_h=0.7, beta_l=0.7, pin_w=8, nin_w=4, rf_l=97, cf=2.5, rh1=136.9, rh2=248.8, rs=3.62, rl1=256.9, rl2=132.1, rfh=163, rfl=280)
for arg in overrides():
    key, value = arg.split("=")
    P[key] = float(value)
beta_h, beta_l = P["beta_h"], P["beta_l"]

s = Sheet([("vctrl", "ipin"), ("vc_hi", "opin"), ("vc_lo", "opin"), ("ibias", "ipin"), ("vdd", "iopin"),
           ("vss", "iopin")])

# filtered copy of vctrl
s.rppd("RF", "vctrl", "vf", 0.5, P["rf_l"], note="50 k, isolates vctrl")
s.cmim("CF", "vf", "vss", P["cf"], P["cf"], note="10 fF, keeps the vctrl load small")
s.wire("vctrl", "3f", "tap off the filter node")

# thresholds with resistive hysteresis
s.text("Each comparator pushes a small current into the foot of its own divider, so the hysteresis is a resistor ratio times vdd")
s.rppd("RH1", "vdd", "th_hi", 0.5, P["rh1"], note="70 k, 0.65 vdd")
s.rppd("RH2", "th_hi", "foot_hi", 0.5, P["rh2"], note="128 k")
s.rppd("RH3", "foot_hi", "vss", 0.5, P["rs"], note="2 k foot")
s.rppd("RHF", "fb_hi", "foot_hi", 0.5, P["rfh"], note="84 k, 10 mV hysteresis")
s.rppd("RL1", "vdd", "th_lo", 0.5, P["rl1"], note="130 k, 0.35 vdd")
s.rppd("RL2", "th_lo", "foot_lo", 0.5, P["rl2"], note="68 k")
s.rppd("RL3", "foot_lo", "vss", 0.5, P["rs"], note="2 k foot")
s.rppd("RLF", "fb_lo", "foot_lo", 0.5, P["rfl"], note="144 k, 10 mV hysteresis")
s.cmim("CTH", "th_hi", "vss", 8, 8, note="100 fF against supply spikes")
s.cmim("CTL", "th_lo", "vss", 8, 8, note="100 fF against supply spikes")

# bias
s.nmos("MB0", "ibias", "ibias", "vss", "vss", 10, 1, 10, note="50 uA, ten 5 uA units")
s.nmos("MB1", "hi_tail", "ibias", "vss", "vss", 1, 1, 1, note="one unit, 5 uA")
s.nmos("MB2", "pbias", "ibias", "vss", "vss", 1, 1, 1, note="one unit, 5 uA")
s.pmos("MB3", "pbias", "pbias", "vdd", "vdd", 4, 1, 1, note="5 uA, low Vdsat")
s.pmos("MB4", "lo_tail", "pbias", "vdd", "vdd", 4, 1, 1, note="5 uA tail, 0.2 V headroom at 0.42 V")

# high comparator, NMOS input for 0.78 V
s.nmos("MH1", "ha", "vf", "hi_tail", "vss", P["nin_w"], 0.5, 1, note="weak inversion, 2.5 uA")
s.nmos("MH2", "hb", "th_hi", "hi_tail", "vss", P["nin_w"], 0.5, 1, note="weak inversion, 2.5 uA")
s.pmos("MHA", "ha", "ha", "vdd", "vdd", 1, 1, 1, note="diode load")
s.pmos("MHB", "hb", "hb", "vdd", "vdd", 1, 1, 1, note="diode load")
s.pmos("MHC", "ha", "hb", "vdd", "vdd", beta_h, 1, 1, note=f"{beta_h:g} x diode: gain, no latch")
s.pmos("MHD", "hb", "ha", "vdd", "vdd", beta_h, 1, 1, note=f"{beta_h:g} x diode: gain, no latch")
s.pmos("MHE", "hx", "ha", "vdd", "vdd", 1, 1, 1, note="copies the ha diode")
s.pmos("MHF", "ho", "hb", "vdd", "vdd", 1, 1, 1, note="copies the hb diode")
s.nmos("MHG", "hx", "hx", "vss", "vss", 1, 1, 1, note="mirror input")
s.nmos("MHH", "ho", "hx", "vss", "vss", 1, 1, 1, note="mirror output")
s.pmos("MHP", "vc_hi", "ho", "vdd", "vdd", 1, 0.13, 1, note="output inverter")
s.nmos("MHN", "vc_hi", "ho", "vss", "vss", 0.5, 0.13, 1, note="output inverter")

# low comparator, PMOS input for 0.42 V
s.pmos("ML1", "la", "vf", "lo_tail", "vdd", P["pin_w"], 0.5, 1, note="weak inversion, 2.5 uA")
s.pmos("ML2", "lb", "th_lo", "lo_tail", "vdd", P["pin_w"], 0.5, 1, note="weak inversion, 2.5 uA")
s.nmos("MLA", "la", "la", "vss", "vss", 0.5, 1, 1, note="diode load")
s.nmos("MLB", "lb", "lb", "vss", "vss", 0.5, 1, 1, note="diode load")
s.nmos("MLC", "la", "lb", "vss", "vss", 0.5 * beta_l, 1, 1, note=f"{beta_l:g} x diode: gain, no latch")
s.nmos("MLD", "lb", "la", "vss", "vss", 0.5 * beta_l, 1, 1, note=f"{beta_l:g} x diode: gain, no latch")
s.nmos("MLE", "lx", "lb", "vss", "vss", 0.5, 1, 1, note="copies the lb diode")
s.nmos("MLF", "lo_n", "la", "vss", "vss", 0.5, 1, 1, note="copies the la diode")
s.pmos("MLG", "lx", "lx", "vdd", "vdd", 1, 1, 1, note="mirror input")
s.pmos("MLH", "lo_n", "lx", "vdd", "vdd", 1, 1, 1, note="mirror output")
s.pmos("MLP", "vc_lo", "lo_n", "vdd", "vdd", 1, 0.13, 1, note="output inverter")
s.nmos("MLN", "vc_lo", "lo_n", "vss", "vss", 0.5, 0.13, 1, note="output inverter")
s.pmos("MHFP", "fb_hi", "vc_hi", "vdd", "vdd", 1, 0.13, 1, note="drives the hysteresis resistor")
s.nmos("MHFN", "fb_hi", "vc_hi", "vss", "vss", 0.5, 0.13, 1, note="drives the hysteresis resistor")
s.pmos("MLFP", "fb_lo", "lo_n", "vdd", "vdd", 1, 0.13, 1, note="drives the hysteresis resistor")
s.nmos("MLFN", "fb_lo", "lo_n", "vss", "vss", 0.5, 0.13, 1, note="drives the hysteresis resistor")
s.wire("vc_hi", "10f", "route to the logic")
s.wire("vc_lo", "10f", "route to the logic")
s.write(output_folder() / "vcomp.sch", "Window comparators on vctrl")
