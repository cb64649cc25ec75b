from generator import output_folder, overrides
from support_sheet import Sheet

P = dict(n1=4, n2=14)
for arg in overrides():
    key, value = arg.split("=")
    P[key] = float(value)

s = Sheet([("in", "ipin"), ("out", "opin"), ("vdd", "iopin"), ("vss", "iopin")])
s.pmos("MP1", "mid", "in", "vdd", "vdd", 2 * P["n1"], 0.13, 1, note="fanout 3.5 to the second stage")
s.nmos("MN1", "mid", "in", "vss", "vss", P["n1"], 0.13, 1, note="fanout 3.5 to the second stage")
s.pmos("MP2", "out", "mid", "vdd", "vdd", 2.5 * P["n2"], 0.13, 7, note="edges under 50 ps into pfd and divider")
s.nmos("MN2", "out", "mid", "vss", "vss", P["n2"], 0.13, 7, note="edges under 50 ps into pfd and divider")
s.wire("mid", "2f", "local")
s.wire("out", "5f", "route to pfd and divider")
s.write(output_folder() / "refbuf.sch", "Reference receiver")
