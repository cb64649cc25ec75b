from generator import output_folder, overrides
from support_sheet import Sheet

P = dict(pw=32, png=16, pl=0.13, rl_w=8, rl_l=2.6, cac=12, tail_ng=120, tail_w=4, tail_l=0.3, rb1=58.1, rb2=174.9)
for arg in overrides():
    key, value = arg.split("=")
    P[key] = float(value)

s = Sheet([("inp", "ipin"), ("inn", "ipin"), ("outp", "opin"), ("outn", "opin"), ("ibias", "ipin"),
           ("vdd", "iopin"), ("vss", "iopin")])

# input coupling and bias
s.cmim("CACP", "inp", "gatep", P["cac"], P["cac"], note="220 fF, about four times the gate")
s.cmim("CACN", "inn", "gaten", P["cac"], P["cac"], note="220 fF, about four times the gate")
s.rppd("RGP", "vcm", "gatep", 0.5, 39, note="20 k, corner far below 6 GHz")
s.rppd("RGN", "vcm", "gaten", 0.5, 39, note="20 k, corner far below 6 GHz")
s.rppd("RB1", "vdd", "vcm", 0.5, P["rb1"], note="30 k, sets 3/4 of vdd")
s.rppd("RB2", "vcm", "vss", 0.5, P["rb2"], note="90 k, 0.9 V keeps the tail saturated")
s.cmim("CB", "vcm", "vss", 26, 26, note="1 pF, quiet bias for both sides")
s.wire("inp", "5f", "route from the tank")
s.wire("inn", "5f", "route from the tank")
s.wire("gatep", "4f", "coupling cap bottom plate")
s.wire("gaten", "4f", "coupling cap bottom plate")

# pair and loads
s.nmos("M1", "outn", "gatep", "tail", "vss", P["pw"], P["pl"], int(P["png"]), note="32 um: 53 fF on the tank")
s.nmos("M2", "outp", "gaten", "tail", "vss", P["pw"], P["pl"], int(P["png"]), note="32 um: 53 fF on the tank")
s.rppd("RLP", "vdd", "outp", P["rl_w"], P["rl_l"], note="93 ohm, 0.5 V swing per side")
s.rppd("RLN", "vdd", "outn", P["rl_w"], P["rl_l"], note="93 ohm, 0.5 V swing per side")
s.wire("outp", "10f", "output route")
s.wire("outn", "10f", "output route")

# tail
s.nmos("MD", "ibias", "ibias", "vss", "vss", P["tail_w"], P["tail_l"], 1, note="50 uA reference")
s.nmos("MT", "tail", "ibias", "vss", "vss", P["tail_w"] * P["tail_ng"], P["tail_l"], int(P["tail_ng"]), note="120 units of MD, 6 mA when saturated")
s.wire("tail", "5f", "pair source run")
s.write(output_folder() / "outbuf.sch", "CML output buffer")
