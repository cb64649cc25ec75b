from generator import output_folder, overrides
from support_sheet import Sheet

P = dict(core_w=4, core_l=1, k=4, rb_l=32, unit_pw=4, pl=1)
for arg in overrides():
    key, value = arg.split("=")
    P[key] = float(value)

s = Sheet([("ib_vco", "opin"), ("ib_cp", "opin"), ("ib_div", "opin"), ("ib_c2c", "opin"), ("ib_out", "opin"),
           ("ib_cmp", "opin"), ("ib_bank", "opin"), ("vdd", "iopin"), ("vss", "iopin")])

# beta multiplier
s.nmos("MN1", "nb", "nb", "vss", "vss", P["core_w"], P["core_l"], 1, note="10 uA core, long L for matching")
s.nmos("MN2", "pb", "nb", "sr", "vss", P["core_w"] * P["k"], P["core_l"], int(P["k"]), note="K=4 copies of MN1")
s.rppd("RB", "sr", "vss", 1, P["rb_l"], note="8.4 k, sets the 10 uA core")
s.pmos("MP3", "pb", "pb", "vdd", "vdd", P["unit_pw"], P["pl"], 1, note="unit mirror, 10 uA")
s.pmos("MP4", "nb", "pb", "vdd", "vdd", P["unit_pw"], P["pl"], 1, note="unit mirror, 10 uA")
s.cmim("CPB", "vdd", "pb", 15, 15, note="0.34 pF, holds the mirror gate to vdd")
s.wire("pb", "5f", "mirror gate run")

# start-up
s.pmos("MS1", "start", "vss", "vdd", "vdd", 0.4, 20, 1, note="weak pull-up, under 1 uA")
s.nmos("MS2", "start", "nb", "vss", "vss", 4, 0.5, 2, note="releases start-up once nb rises")
s.nmos("MS3", "pb", "start", "nb", "vss", 1, 0.5, 1, note="kicks the core on")

# beta multiplier outputs
for port in ("ib_div", "ib_c2c", "ib_out", "ib_cmp", "ib_bank"):
    s.pmos("MO_" + port[3:], port, "pb", "vdd", "vdd", P["unit_pw"] * 5, P["pl"], 5, note="5 units, 50 uA")
    s.wire(port, "20f", "route to the consumer")
s.nmos("MN5", "tail", "nb", "vss", "vss", P["core_w"], P["core_l"], 1, note="OTA tail, 10 uA")

# vref_i
s.rppd("RD1", "vdd", "half", 0.5, 194, note="100 k, 6 uA divider")
s.rppd("RD2", "half", "vss", 0.5, 194, note="100 k, 6 uA divider")
s.rppd("RF", "half", "vref", 0.5, 3114, note="1.6 M, carries no DC current")
s.cmim("CF", "vref", "vss", 36.5, 36.5, note="2 pF, 48 kHz corner with RF")

# fast start of the filter
s.pmos("MT1", "timer", "gp", "vdd", "vdd", 0.4, 3, 1, note="0.3 uA from vref_i, flat over temperature")
s.nmos("MT2", "timer", "start", "vss", "vss", 0.5, 0.5, 1, note="holds the timer until the core runs")
s.cmim("CT", "timer", "vss", 32, 32, note="1.5 pF, about 2 us")
s.pmos("MI1P", "fast", "timer", "vdd", "vdd", 0.5, 2, 1, note="weak pull-up, low threshold")
s.nmos("MI1N", "fast", "timer", "vss", "vss", 2, 0.5, 1, note="strong pull-down, low threshold")
s.pmos("MI2P", "fastb", "fast", "vdd", "vdd", 1, 0.13, 1, note="minimum inverter")
s.nmos("MI2N", "fastb", "fast", "vss", "vss", 0.5, 0.13, 1, note="minimum inverter")
s.text("Both ends of the bypass sit at the same voltage once it opens, so it leaks nothing into vref even at 125 C")
s.nmos("MGN", "vref", "fast", "half", "vss", 2, 0.13, 1, note="bypasses RF during start-up")
s.pmos("MGP", "vref", "fastb", "half", "vdd", 2, 0.13, 1, note="bypasses RF during start-up")
s.nmos("MA", "da", "vr", "tail", "vss", 4, 1, 1, note="weak inversion input pair")
s.nmos("MB", "gp", "vref", "tail", "vss", 4, 1, 1, note="weak inversion input pair")
s.pmos("MLA", "da", "da", "vdd", "vdd", 2, 1, 1, note="OTA load")
s.pmos("MLB", "gp", "da", "vdd", "vdd", 2, 1, 1, note="OTA load")
s.cmim("CC", "vdd", "gp", 25, 25, note="dominant pole, about 1 pF")
s.pmos("MPS", "vr", "gp", "vdd", "vdd", P["unit_pw"] * 5, P["pl"], 5, note="pass device, 50 uA")
s.rppd("RM", "vr", "vss", 1, 46.2, note="12 k, same width as the filter resistor")
for port in ("ib_vco", "ib_cp"):
    s.pmos("MO_" + port[3:], port, "gp", "vdd", "vdd", P["unit_pw"] * 5, P["pl"], 5, note="copy of MPS, 50 uA")
    s.wire(port, "20f", "route to the consumer")
s.wire("gp", "5f", "mirror gate run")
s.write(output_folder() / "bias.sch", "Beta-multiplier bias and vref_i")
