"""Input frequency range of div_cml and cml2cmos, loaded by a tspc_div2, on the real bias block."""

import math
from pathlib import Path

import numpy as np

from bench.ngspice import SimulationError, corner, deck, environment, figure, guarded, run, say
from meas.divide import bisect_edge, division, phasor
from meas.wave import read_wrdata

GRID_GHZ = np.round(np.arange(1.0, 14.0001, 0.05), 3)
NOMINAL_GHZ = 6.0
CELLS = ("div_cml", "cml2cmos", "tspc_div2", "bias")

# The tank side: 0.8 V peak differential around the tank's 0.5 V common mode, through the tank's
# own impedance (about 200 Ohm differential near resonance).
AMPLITUDE = 0.4
COMMON_MODE = 0.5
SOURCE_OHM = 100.0

SETTLE = 5e-9
PERIODS = 16
STEPS_PER_CYCLE = 50

CIRCUIT = """
Vsupply vdd 0 {vdd}
Vdivider vdd_divider 0 {vdd}
Vconverter vdd_converter 0 {vdd}
Vload vdd_load 0 {vdd}

* bias block, its other outputs into diode loads like the blocks they feed
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias
XMload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_out ib_out ib_out 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_bank ib_bank ib_bank 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tank drive
Vtank_p source_p 0 sin({common} {amplitude} {hz} 0 0 0)
Vtank_n source_n 0 sin({common} {minus} {hz} 0 0 0)
Rtank_p source_p inp {ohm}
Rtank_n source_n inn {ohm}

Xdivider inp inn divided_p divided_n ib_div vdd_divider 0 div_cml
Xconverter divided_p divided_n converted ib_c2c vdd_converter 0 cml2cmos
Xload converted 0 quarter vdd_load 0 tspc_div2

* The divider's balanced state is an equilibrium that only noise leaves, so start it unbalanced.
.ic v(divided_p)={high} v(divided_n)={low}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata {name}.txt v(converted) v(source_p) v(inp) v(inn) i(Vdivider) i(Vconverter) i(Vload)
.endc
"""


def check_cells():
    """The bench's netlist must hold every cell that this deck instantiates."""
    text = Path(environment("SIGNOFF_NETLIST")).read_text().lower()
    missing = [cell for cell in CELLS if f".subckt {cell} " not in text]
    if missing:
        raise SimulationError(f"the bench's netlist lacks {', '.join(missing)}: list them in the bench's cells")


def simulate(ghz):
    """One transient at ghz; the waveform columns and the run's CPU seconds."""
    hz = ghz * 1e9
    vdd = corner()["vdd"]
    cycles = math.ceil(SETTLE * hz) + 2 * (PERIODS + 2)
    name = f"divrange_{ghz:.3f}".replace(".", "p")
    body = CIRCUIT.format(vdd=vdd, common=COMMON_MODE, amplitude=AMPLITUDE, minus=-AMPLITUDE, hz=hz,
                          ohm=SOURCE_OHM, high=vdd - 0.05, low=vdd - 0.35, step=1 / (hz * STEPS_PER_CYCLE),
                          stop=cycles / hz, name=name)
    path = deck(name, body)
    _, cpu = run(path, minutes=3)
    return read_wrdata(path.parent / f"{name}.txt"), cpu


def judge(ghz, wave):
    hz = ghz * 1e9
    return division(wave["time"], wave["v(converted)"], hz, corner()["vdd"], start=SETTLE, ratio=2,
                    least_periods=PERIODS)


def input_capacitance(ghz, wave):
    """Capacitance that one input presents at ghz, from the fundamental through the source resistor."""
    hz = ghz * 1e9
    current = (wave["v(source_p)"] - wave["v(inp)"]) / SOURCE_OHM
    admittance = phasor(wave["time"], current, hz, SETTLE) / phasor(wave["time"], wave["v(inp)"], hz, SETTLE)
    return admittance.imag / (2 * math.pi * hz), admittance.real


def measure(report=None):
    """(fmin_ghz, fmax_ghz): the lowest and highest input at which the pair divides by 2 with 45 to 55 % duty."""
    check_cells()
    grid = list(GRID_GHZ)
    nominal = grid.index(NOMINAL_GHZ)
    cpu = 0.0
    results = {}

    def passes(index):
        nonlocal cpu
        wave, seconds = simulate(grid[index])
        cpu += seconds
        verdict = judge(grid[index], wave)
        results[index] = (verdict, wave)
        outcome = f"divides, duty {verdict[2] * 100:.1f} %" if verdict[0] else verdict[1]
        say(f"divrange {grid[index]:.2f} GHz: {outcome}")
        return verdict[0]

    if not passes(nominal):
        raise SimulationError(f"div_cml and cml2cmos do not divide at {NOMINAL_GHZ} GHz: {results[nominal][0][1]}")
    top, up_calls = bisect_edge(passes, nominal, len(grid) - 1)
    bottom, down_calls = bisect_edge(passes, nominal, 0)
    say(f"divrange: {1 + up_calls + down_calls} runs, {cpu:.0f} s of CPU")
    for index, end in ((top, len(grid) - 1), (bottom, 0)):
        if index == end:
            say(f"divrange: still dividing at the grid's end, {grid[index]:.2f} GHz, so the range is wider")

    if report is not None:
        wave = results[nominal][1]
        capacitance, conductance = input_capacitance(NOMINAL_GHZ, wave)
        stable = wave["time"] >= SETTLE
        report.update(
            input_capacitance_ff=capacitance * 1e15, input_conductance_us=conductance * 1e6,
            duty_at_nominal=results[nominal][0][2],
            divider_ma=-np.mean(wave["i(vdivider)"][stable]) * 1e3,
            converter_ma=-np.mean(wave["i(vconverter)"][stable]) * 1e3,
            load_ma=-np.mean(wave["i(vload)"][stable]) * 1e3,
            duty_at_ends={grid[index]: results[index][0][2] for index in (bottom, top)}, cpu_s=cpu)
    return float(grid[bottom]), float(grid[top])


def main():
    report = {}
    low, high = measure(report)
    figure("div_fmin_ghz", low)
    figure("div_fmax_ghz", high)
    say(f"divrange at {corner()['name']}: input {report['input_capacitance_ff']:.1f} fF and "
        f"{report['input_conductance_us']:.1f} uS per side at {NOMINAL_GHZ} GHz; duty {report['duty_at_nominal'] * 100:.1f} % "
        f"at {NOMINAL_GHZ} GHz; supply div_cml {report['divider_ma']:.3f} mA, cml2cmos {report['converter_ma']:.3f} mA, "
        f"tspc_div2 load {report['load_ma']:.3f} mA")
    say("divrange duty at the range ends: " + ", ".join(f"{ghz:.2f} GHz {duty * 100:.1f} %"
                                                       for ghz, duty in report["duty_at_ends"].items()))


if __name__ == "__main__":
    guarded(main, "divrange")
