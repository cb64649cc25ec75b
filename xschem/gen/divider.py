"""Device lists of the CML divide-by-2 and the TSPC divide-by-2"""

from divider_sheet import schematic, n, p, r, c, wire
from generator import output_folder

div = [
    n("Mdiode", "ibias", "ibias", "vss", 2, 0.13, 1, "one tail finger, takes the 50 uA"),
    n("Mtail_master", "tail_master", "ibias", "vss", 56, 0.13, 28, "28 fingers, 1 mA even near triode at slow"),
    n("Mtail_slave", "tail_slave", "ibias", "vss", 56, 0.13, 28, "28 fingers, 1 mA even near triode at slow"),
    c("Cin_p", "inp", "clk_p", 10, 10, "150 fF, about 4x the clock gate"),
    c("Cin_n", "inn", "clk_n", 10, 10, "150 fF, about 4x the clock gate"),
    r("Rin_p", "clk_p", "vbias", 0.5, 20, "10 kOhm, 100 MHz corner, light tank load"),
    r("Rin_n", "clk_n", "vbias", 0.5, 20, "10 kOhm, 100 MHz corner, light tank load"),
    r("Rtop", "vdd", "vbias", 0.5, 24, "with Rbot sets 0.75 V at 35 uA"),
    r("Rbot", "vbias", "vss", 0.5, 40, "with Rtop sets 0.75 V at 35 uA"),
    c("Cbias", "vbias", "vss", 10, 10, "150 fF, holds vbias against clock feedthrough"),
    n("Mclock_master", "track_master", "clk_p", "tail_master", 20, 0.13, 10, "steers 1 mA on 0.25 V of gate swing"),
    n("Mhold_master", "hold_master", "clk_n", "tail_master", 20, 0.13, 10, "steers 1 mA on 0.25 V of gate swing"),
    n("Msense_master_p", "master_n", "outn", "track_master", 8, 0.13, 4, "gain 1.5 in track"),
    n("Msense_master_n", "master_p", "outp", "track_master", 8, 0.13, 4, "gain 1.5 in track"),
    n("Mcross_master_p", "master_n", "master_p", "hold_master", 12, 0.13, 4, "loop gain above 1 in hold at slow"),
    n("Mcross_master_n", "master_p", "master_n", "hold_master", 12, 0.13, 4, "loop gain above 1 in hold at slow"),
    r("Rload_master_p", "vdd", "master_p", 2, 3.5, "490 Ohm, 0.45 V swing at 1 mA"),
    r("Rload_master_n", "vdd", "master_n", 2, 3.5, "490 Ohm, 0.45 V swing at 1 mA"),
    n("Mclock_slave", "track_slave", "clk_n", "tail_slave", 20, 0.13, 10, "steers 1 mA on 0.25 V of gate swing"),
    n("Mhold_slave", "hold_slave", "clk_p", "tail_slave", 20, 0.13, 10, "steers 1 mA on 0.25 V of gate swing"),
    n("Msense_slave_p", "outn", "master_p", "track_slave", 8, 0.13, 4, "gain 1.5 in track"),
    n("Msense_slave_n", "outp", "master_n", "track_slave", 8, 0.13, 4, "gain 1.5 in track"),
    n("Mcross_slave_p", "outn", "outp", "hold_slave", 12, 0.13, 4, "loop gain above 1 in hold at slow"),
    n("Mcross_slave_n", "outp", "outn", "hold_slave", 12, 0.13, 4, "loop gain above 1 in hold at slow"),
    r("Rload_slave_p", "vdd", "outp", 2, 3.5, "490 Ohm, 0.45 V swing at 1 mA"),
    r("Rload_slave_n", "vdd", "outn", 2, 3.5, "490 Ohm, 0.45 V swing at 1 mA"),
    wire("clk_p", "3f", "30 um from the coupling cap"),
    wire("clk_n", "3f", "30 um from the coupling cap"),
    wire("master_p", "4f", "40 um between the latches"),
    wire("master_n", "4f", "40 um between the latches"),
    wire("outp", "4f", "40 um to the converter"),
    wire("outn", "4f", "40 um to the converter"),
]

tspc = [
    p("Mdata_p", "data_mid", "state", "vdd", 2, 0.13, 1, "2x NMOS, two PMOS in series"),
    p("Mclock_first", "first", "clk", "data_mid", 2, 0.13, 1, "2x NMOS, two PMOS in series"),
    n("Mdata_n", "first", "state", "vss", 1, 0.13, 1, "single device, 1 um is enough"),
    p("Mprecharge", "second", "clk", "vdd", 1, 0.13, 1, "precharge only, kept small for clock load"),
    n("Mevaluate", "second", "first", "evaluate_mid", 1.2, 0.13, 1, "stack of two, 5 GHz at slow"),
    n("Mclock_second", "evaluate_mid", "clk", "vss", 1.2, 0.13, 1, "stack of two, 5 GHz at slow"),
    p("Mlatch_p", "state", "second", "vdd", 2, 0.13, 1, "rise matched to the NMOS stack"),
    n("Mlatch_n", "state", "second", "latch_mid", 1.2, 0.13, 1, "stack of two, 5 GHz at slow"),
    n("Mclock_third", "latch_mid", "clk", "vss", 1.2, 0.13, 1, "stack of two, 5 GHz at slow"),
    n("Mbuffer_n", "out", "state", "vss", 0.8, 0.13, 1, "isolates state from the next clock load"),
    p("Mbuffer_p", "out", "state", "vdd", 1.6, 0.13, 1, "isolates state from the next clock load"),
    wire("first", "1f", "local"),
    wire("second", "1f", "local"),
    wire("state", "1f", "local"),
    wire("out", "2f", "20 um to the next stage"),
]

ports = {
    "div_cml": [("in", "inp"), ("in", "inn"), ("out", "outp"), ("out", "outn"), ("in", "ibias"), ("io", "vdd"), ("io", "vss")],
    "tspc_div2": [("in", "clk"), ("out", "out"), ("io", "vdd"), ("io", "vss")],
}
titles = {"div_cml": "CML master-slave divide-by-2", "tspc_div2": "TSPC divide-by-2"}

folder = output_folder()
for name, devices in (("div_cml", div), ("tspc_div2", tspc)):
    (folder / f"{name}.sch").write_text(schematic(ports[name], devices, titles[name]))
