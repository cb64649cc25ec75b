"""Device lists of the detector, the pump and the loop filter"""

from generator import output_folder
from pump_sheet import Sheet

OUT = output_folder()
P = dict(dn_an=0.35, psw=20.0, nsw=12.0, side_scale=2.0, up_wn=1.5, up_wp=0.6, dn_wn=0.5, dn_wp=3.0, chain_l=0.13, chain_n=1, chain_wn=2.4, chain_wp=4.8)


def pfd():
    S = P["side_scale"]
    sheet = Sheet([("ref", "in"), ("fb", "in"), ("pfd_en", "in"), ("up", "out"), ("upb", "out"), ("dn", "out"),
                   ("dnb", "out"), ("vdd", "inout"), ("vss", "inout")])
    for side, clock, out, outb, wn, wp in (("u", "ref", "up", "upb", P["up_wn"], P["up_wp"]), ("d", "fb", "dn", "dnb", P["dn_wn"], P["dn_wp"])):
        if side == "u":
            reason = "fast fall: both PMOS switches on at the crossing"
            lp = 0.13
        else:
            reason = "fast rise: both NMOS switches on at the crossing"
            lp = 0.13
        a_reason = "drives the output stage" if side == "u" else "weak NMOS delays the down start to balance the pump charge"
        x, x1, y, y1, q, qb, t = (f"{n}_{out}" for n in ("pre", "pre_top", "eval", "eval_mid", "q", "qb", "pass"))
        sheet.mos(f"M{side}1p", "p", x1, "rst", "vdd", "vdd", S * 1.5, 0.13, 1, "series PMOS stops precharge during reset")
        sheet.mos(f"M{side}2p", "p", x, clock, x1, "vdd", S * 1.5, 0.13, 1, "precharge while clock low")
        sheet.mos(f"M{side}1n", "n", x, "rst", "vss", "vss", S * 1.0, 0.13, 1, "reset discharge, one stage of the overlap")
        sheet.mos(f"M{side}3p", "p", y, x, "vdd", "vdd", S * 3.0, 0.13, 1, "pulls eval high on reset, one stage of the overlap")
        sheet.mos(f"M{side}2n", "n", y, clock, y1, "vss", S * 2.0, 0.13, 1, "clock edge evaluate, stack of two")
        sheet.mos(f"M{side}3n", "n", y1, x, "vss", "vss", S * 2.0, 0.13, 1, "stack of two, as fast as the clock device")
        sheet.inverter(f"{side}q", y, q, S * 1.5, S * 3.0, "drives the NAND and both output paths")
        sheet.inverter(f"{side}a", q, qb, S * (P["dn_an"] if side == "d" else 0.7), S * 1.4, a_reason)
        sheet.inverter(f"{side}o", qb, out, S * wn, S * wp * lp / 0.13, reason, lp=lp)
        sheet.mos(f"M{side}tn", "n", t, "vdd", q, "vss", S * 0.7, 0.13, 1, "pass gate stands for one inverter delay")
        sheet.mos(f"M{side}tp", "p", t, "vss", q, "vdd", S * 1.4, 0.13, 1, "pass gate stands for one inverter delay")
        sheet.inverter(f"{side}b", t, outb, S * wn, S * wp * lp / 0.13, reason, lp=lp)

    # reset gate: both_b = not((q_up and q_dn) or not pfd_en)
    sheet.inverter("en", "pfd_en", "en_b", 0.5, 1.0, "static, off the timing path")
    sheet.mos("Mr1n", "n", "both_b", "q_up", "both_mid", "vss", 6.0, 0.13, 1, "stack of two, first stage of the overlap")
    sheet.mos("Mr2n", "n", "both_mid", "q_dn", "vss", "vss", 6.0, 0.13, 1, "stack of two, first stage of the overlap")
    sheet.mos("Mr3n", "n", "both_b", "en_b", "vss", "vss", 0.5, 0.13, 1, "enable low holds reset, not timed")
    sheet.mos("Mr1p", "p", "both_b", "q_up", "both_top", "vdd", 4.0, 0.13, 1, "parallel pull-up over the enable")
    sheet.mos("Mr2p", "p", "both_b", "q_dn", "both_top", "vdd", 4.0, 0.13, 1, "parallel pull-up over the enable")
    sheet.mos("Mr3p", "p", "both_top", "en_b", "vdd", "vdd", 8.0, 0.13, 1, "series with the pull-ups, wide")
    previous = "both_b"
    for k in range(P["chain_n"]):
        node = "rst" if k == P["chain_n"] - 1 else f"delay{k + 1}"
        sheet.inverter(f"c{k + 1}", previous, node, P["chain_wn"], P["chain_wp"],
                       "reset delay, an odd chain sets the overlap", l=P["chain_l"])
        previous = node
    for net, value in (("up", "4f"), ("upb", "4f"), ("dn", "4f"), ("dnb", "4f"), ("rst", "3f"), ("ref", "2f"), ("fb", "2f")):
        sheet.wire(net, value, "estimated route")
    sheet.write(f"{OUT}/pfd.sch", "Tri-state phase-frequency detector")


def cp():
    sheet = Sheet([("up", "in"), ("upb", "in"), ("dn", "in"), ("dnb", "in"), ("vctrl", "inout"), ("icp0", "in"),
                   ("icp1", "in"), ("icp2", "in"), ("icp3", "in"), ("fallback", "in"), ("ibias", "in"),
                   ("vdd", "inout"), ("vss", "inout")])
    # reference and code
    sheet.mos("Mref", "n", "ref_mid", "ibias", "vss", "vss", 16.0, 2.0, 4, "50 uA in, 12.5 uA a finger")
    sheet.mos("Mref_top", "n", "ibias", "ibias", "ref_mid", "vss", 16.0, 0.5, 4,
              "self-cascode top, holds the lower drain as in the legs")
    for bit in range(4):
        fingers = 2 ** bit
        sheet.mos(f"Mcode{bit}", "n", f"leg_mid{bit}", "ibias", "vss", "vss", 4.0 * fingers, 2.0, fingers,
                  f"{fingers} x 12.5 uA, as the reference finger")
        sheet.mos(f"Mcode{bit}_top", "n", f"leg{bit}", "ibias", f"leg_mid{bit}", "vss", 4.0 * fingers, 0.5, fingers,
                  "self-cascode top, as the reference")
        sheet.mos(f"Mkey{bit}", "n", "code", f"icp{bit}", f"leg{bit}", "vss", 1.0 * fingers, 0.13, fingers,
                  "code switch, drop small against the leg")
    sheet.mos("Mcode", "p", "code", "code", "vdd", "vdd", 32.0, 1.0, 8, "100 uA at code 8 in a PMOS diode")
    sheet.mos("Mnormal", "p", "normal", "code", "vdd", "vdd", 32.0, 1.0, 8, "1:1 copy in normal mode")
    sheet.mos("Mnormal_key", "p", "unit", "fallback", "normal", "vdd", 8.0, 0.13, 4, "on when fallback is low, small drop")
    sheet.mos("Mslow", "p", "slow", "code", "vdd", "vdd", 3.4, 1.0, 1, "1:8 in fallback, narrower than a finger to offset the sinks at low current")
    sheet.mos("Mslow_key", "p", "unit", "fallback_b", "slow", "vdd", 1.0, 0.13, 1, "on when fallback is high")
    sheet.inverter("fallback", "fallback", "fallback_b", 0.5, 1.0, "local inverter, static")
    sheet.mos("Munit", "n", "unit", "unit", "vss", "vss", 30.0, 2.0, 5, "100 uA diode, 20 uA a finger, long for low output conductance")

    # output sources and steering switches
    sheet.mos("Msink", "n", "sink", "unit", "vss", "vss", 126.0, 2.0, 21, "21 fingers, 420 uA, saturated above 0.2 V")
    sheet.mos("Mdn", "n", "vctrl", "dn", "sink", "vss", P["nsw"], 0.13, 4, "0.15 V drop at 420 uA, compliance to 0.3 V")
    sheet.mos("Mdn_dump", "n", "dump", "dnb", "sink", "vss", P["nsw"], 0.13, 4, "same as the output switch")
    sheet.mos("Msource", "p", "source", "pgate", "vdd", "vdd", 126.0, 0.8, 21, "21 fingers, 420 uA, saturated above 0.24 V")
    sheet.mos("Mup", "p", "vctrl", "upb", "source", "vdd", P["psw"], 0.13, 4, "0.18 V drop at 420 uA, compliance to 0.9 V")
    sheet.mos("Mup_dump", "p", "dump", "up", "source", "vdd", P["psw"], 0.13, 4, "same as the output switch")

    # replica branch at half the current
    sheet.mos("Mrep_source", "p", "rep_source", "pgate", "vdd", "vdd", 60.0, 0.8, 10, "10 of the source's 21 fingers, for matching")
    sheet.mos("Mrep_up", "p", "rep", "vss", "rep_source", "vdd", 9.6, 0.13, 2, "on, like the up switch")
    sheet.mos("Mrep_dn", "n", "rep", "vdd", "rep_sink", "vss", 5.8, 0.13, 2, "on, like the down switch")
    sheet.mos("Mrep_sink", "n", "rep_sink", "unit", "vss", "vss", 60.0, 2.0, 10, "10 of the sink's 21 fingers, for matching")

    # equalising amplifier: replica midpoint against vctrl, drives the source gates
    sheet.mos("Meq_tail", "n", "eq_tail", "ibias", "vss", "vss", 4.0, 1.0, 2, "25 uA tail")
    sheet.mos("Meq_rep", "n", "eq_mirror", "rep", "eq_tail", "vss", 4.0, 0.5, 2, "works with inputs down to 0.4 V")
    sheet.mos("Meq_ctrl", "n", "pgate", "vctrl", "eq_tail", "vss", 4.0, 0.5, 2, "works with inputs down to 0.4 V")
    sheet.mos("Meq_load", "p", "eq_mirror", "eq_mirror", "vdd", "vdd", 2.0, 0.5, 1, "mirror load")
    sheet.mos("Meq_out", "p", "pgate", "eq_mirror", "vdd", "vdd", 2.0, 0.5, 1, "mirror load")
    sheet.cap("Ceq", "vdd", "pgate", 20.0, 20.0, "0.6 pF dominant pole, referred to vdd")

    # dump amplifier: unity-gain follower of vctrl
    sheet.mos("Mdump_tail", "n", "dump_tail", "ibias", "vss", "vss", 4.0, 1.0, 2, "25 uA tail")
    sheet.mos("Mdump_ctrl", "n", "dump_mirror", "vctrl", "dump_tail", "vss", 8.0, 1.0, 4, "8 um2 keeps the offset near 1 mV")
    sheet.mos("Mdump_fb", "n", "dump", "dump", "dump_tail", "vss", 8.0, 1.0, 4, "8 um2 keeps the offset near 1 mV")
    sheet.mos("Mdump_load", "p", "dump_mirror", "dump_mirror", "vdd", "vdd", 4.0, 1.0, 2, "mirror load, 4 um2")
    sheet.mos("Mdump_out", "p", "dump", "dump_mirror", "vdd", "vdd", 4.0, 1.0, 2, "mirror load, 4 um2")
    sheet.cap("Cdump", "dump", "vss", 25.0, 25.0, "0.94 pF holds dump during edge skew")

    for net, value in (("vctrl", "5f"), ("source", "6f"), ("sink", "6f"), ("dump", "5f"), ("pgate", "5f"),
                       ("unit", "5f"), ("code", "3f")):
        sheet.wire(net, value, "estimated route")
    sheet.write(f"{OUT}/cp.sch", "Current-steering charge pump")


def lpf():
    sheet = Sheet([("vctrl", "inout"), ("preset", "in"), ("fallback", "in"), ("vdd", "inout"), ("vss", "inout")])
    sheet.res("Rzero", "vctrl", "zero", 1.0, 115.0, "30 kOhm, width as the vref_i resistor")
    sheet.cap("Czero", "zero", "vss", 73.0, 73.0, "8 pF")
    sheet.cap("Cpole", "vctrl", "vss", 5.0, 5.0, "40 fF, the loads on vctrl already exceed 0.36 pF")
    sheet.cap("Cmode", "mode", "vss", 14.1, 14.1, "0.30 pF, the seven segment control sides that fallback adds")
    sheet.mos("Mmode_n", "n", "mode", "fallback_b", "vctrl", "vss", 2.0, 0.13, 1, "pole near 200 MHz")
    sheet.mos("Mmode_p", "p", "mode", "fallback", "vctrl", "vdd", 2.0, 0.13, 1, "covers vctrl above 0.7 V")
    sheet.inverter("fallback", "fallback", "fallback_b", 0.5, 1.0, "local inverter, static")

    sheet.mos("Mpreset_top", "p", "divider_top", "preset_b", "vdd", "vdd", 2.0, 0.13, 1, "cuts the divider when preset is low")
    sheet.res("Rtop", "divider_top", "tap", 1.0, 38.0, "10 kOhm, 60 uA while preset")
    sheet.res("Rbottom", "tap", "divider_bottom", 1.0, 38.0, "10 kOhm, 60 uA while preset")
    sheet.mos("Mpreset_bottom", "n", "divider_bottom", "preset", "vss", "vss", 1.0, 0.13, 1, "drop matches the top switch")
    sheet.mos("Mpreset_n", "n", "vctrl", "preset", "tap", "vss", 2.0, 0.13, 1, "1 kOhm into the 5 kOhm tap")
    sheet.mos("Mpreset_p", "p", "vctrl", "preset_b", "tap", "vdd", 2.0, 0.13, 1, "1 kOhm into the 5 kOhm tap")
    sheet.inverter("preset", "preset", "preset_b", 0.5, 1.0, "local inverter, static")
    for net, value in (("vctrl", "10f"), ("zero", "5f"), ("tap", "2f")):
        sheet.wire(net, value, "estimated route")
    sheet.write(f"{OUT}/lpf.sch", "Loop filter with preset and mode capacitor")


pfd()
cp()
lpf()
