"""Detector, pump and filter held in lock, and beside those runs a two-point oscillator gain run."""


import argparse
import math
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import ngspice
from bench.blocks import centred
from bench.codes import preset_codes
from bench.ngspice import SimulationError, corner, deck, figure, folder, guarded, measures, say
from bench.oscillator import BIAS, loads, started
from meas.pump import (balance_offset, charge_per_cycle, edge_times, fundamental, gain, kick_decay_ratio,
                        latest_pulse_end, overlap, spur_dbc)
from meas.wave import read_wrdata

REFERENCE = 187.5e6
PERIOD = 1 / REFERENCE
FIRST_EDGE = 2e-9
EDGE = 50e-12
SOURCE_OHMS = 100
# The pump's net charge per cycle is measured between the last two reference edges inside the run, which is the
# third cycle: the fourth cycle's closing edge crosses 25 ps after the run ends. The zero node of the filter would
# take three times as long, as C2 shares its charge with C1 through R. Ripple and overlap are measured over the
# last two cycles, when vctrl has come out of the preset's transient.
CYCLES = 4
CHARGE_CYCLES = 1
MEASURED_CYCLES = 2
CODE = 8
# The two bracketing runs only estimate the balance, which places the locked run within about 0.1 ps of it, as
# the ripple needs: each 0.1 ps of offset moves it by about 0.5%. Their first cycle is measured, so they stop
# 0.2 ns after its closing edge.
OFFSETS = (-10e-12, 10e-12)
BRACKET_CYCLES = 1
BRACKET_TAIL = 0.2e-9
# Step limits. Under a uniform limit the charge reads 0.017 fC (0.04 ps) low at 5 ps and 0.06 fC at 10 ps against
# a 2 ps run, as the limit and not the truncation error governs the steps through the pulses. The brackets' estimate
# moves by under 0.005 ps from 50 to 200 ps with trtol 1.
BRACKET_STEP = 100e-12
BRACKET_OPTIONS = ".options trtol=1"
# The locked run instead takes breakpoints from 50 ps before each reference edge to 600 ps after it, where the
# pulses and their first settling lie, and steps of up to 100 ps between them. The pulses end 500 ps after the
# edge at slow, and a grid that ends at 400 or 500 ps there reads the ripple 0.5 to 1.1% off. Against the earlier
# grid from -100 to 700 ps with 50 ps steps, which read within 0.004 fC of a 2 ps run, a grid of 10 ps throughout
# reads within 0.0001 fC and the ripple within 0.1% at tt, slow and fast, at 79% of the time points (doc/notes,
# the pump bench's cost). The grid is 10 ps up to 20 ps after the latest end of a pulse in the bracketing runs
# (the pulses end about 400 ps after the edge at tt, 540 ps at slow, 305 ps at fast) and at most 20 ps from there
# to 600 ps: the settling current after the pulses reads the same on it, within 0.0015 ps of static phase error
# at each corner, at 90% of the time points at tt. A grid of 10 ps to 400 ps at every corner moved slow by
# 0.03 ps (doc/notes, the pump bench's cost, extraction round).
GRID = (-50e-12, 600e-12, 10e-12)
PULSE_MARGIN = 20e-12
SETTLING_SPACING = 20e-12
LOCKED_GRID_STEP = 100e-12

CONTROLS = (0.55, 0.65)

# Kick: 2.5 uA for 1 ns into vctrl and the same back at once, 4 to 6 mV. The pair leaves no charge, so vctrl
# comes back and what follows is the pump's own loops. A run without the kick is subtracted, which takes out the
# slow settling after the preset's release. Both runs follow the locked run in its deck, with the detector held
# reset and its inputs, the grid and the kick's shape set by alter, which saves a deck's parse and a reset (its
# ratio moved by 0.001% against a deck of its own).
KICK = 6e-9
KICK_CURRENT = 2.5e-6
KICK_WIDTH = 1e-9
KICK_WINDOW = 5e-9
KICK_DELAY = 10e-9
# the ratios move by under 0.2% from 10 ps to 100 ps
KICK_STEP = 100e-12
# The oscillator's load on vctrl, segmented and fallback (doc/notes, load on vctrl); the window comparators are
# the real cell.
OSCILLATOR_LOADS = {0: 79e-15, 1: 379e-15}
# Newton from zero fails on these decks and dynamic gmin stepping then takes 400 to 800 iterations. Source
# stepping, a ramp of the supplies as at power-up, finds the same point in about 200. noopiter skips the first
# Newton attempt from zero, which spends its 100 iterations and fails.
OPERATING_POINT = ".options gminsteps=0 noopiter"


SPENT = []


def run(path, minutes=30):
    """One ngspice run; its CPU seconds from wait4 go to bench.log and SPENT."""
    text, cpu = ngspice.run(path, minutes)
    SPENT.append(cpu)
    say(f"{path.stem}: {cpu:.1f} s CPU")
    return text, cpu


def code_sources(vdd):
    bits = [(CODE >> bit) & 1 for bit in range(4)]
    return "\n".join(f"Vicp{bit} icp{bit} 0 {vdd * value}" for bit, value in enumerate(bits))


def pump_current(vdd, fallback=False):
    """Up and down currents into vctrl held at 0.6 V, and the filter resistor."""
    body = f"""
Vsupply vdd 0 {vdd}
{BIAS}
{loads("ib_vco", "ib_div", "ib_c2c", "ib_out", "ib_cmp", "ib_bank")}
{code_sources(vdd)}
Vfallback fallback 0 {vdd if fallback else 0}
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vhold vctrl 0 0.6
Xcp up upb dn dnb vctrl icp0 icp1 icp2 icp3 fallback ib_cp vdd 0 cp

* filter resistor alone, 0.2 V across it
Vpreset preset 0 0
Vfilter filter 0 0.7
Vzero xlpf.zero 0 0.5
Xlpf filter preset fallback vdd 0 lpf
{OPERATING_POINT}
.control
set num_threads=1
op
let up_current = i(vhold)
let resistor = 0.2 / (-i(vfilter))
print up_current resistor
alter vup 0
alter vupb {vdd}
alter vdn {vdd}
alter vdnb 0
op
let down_current = -i(vhold)
print down_current
.endc
"""
    text, _ = run(deck("pump_current", body))
    values = measures(text)
    try:
        return values["up_current"], values["down_current"], values["resistor"]
    except KeyError as missing:
        raise SimulationError(f"pump_current printed no {missing}") from None


def fine_count(pulse_end=None):
    """Steps of 10 ps from GRID's start to PULSE_MARGIN past pulse_end, or to GRID's end without pulse_end or when
    that lies beyond it."""
    before, after, spacing = GRID
    count = int(round((after - before) / spacing))
    if pulse_end is None:
        return count
    return max(0, min(count, int(math.ceil((pulse_end + PULSE_MARGIN - before) / spacing - 1e-6))))


def grid_times(pulse_end=None):
    """The grid's corners after a reference edge: every 10 ps for fine_count(pulse_end) steps from GRID's start,
    then in equal steps of at most SETTLING_SPACING to GRID's end."""
    before, after, spacing = GRID
    fine = before + np.arange(fine_count(pulse_end) + 1) * spacing
    settling = int(math.ceil((after - fine[-1]) / SETTLING_SPACING - 1e-6))
    return np.concatenate([fine, np.linspace(fine[-1], after, settling + 1)[1:]]) if settling > 0 else fine


def breakpoints(cycles, pulse_end=None):
    """A source on a node of its own whose corners lie on the grid around each reference edge."""
    corners = []
    for cycle in range(cycles):
        edge = FIRST_EDGE + cycle * PERIOD
        corners += [(edge + time, 1e-3 * (index % 2)) for index, time in enumerate(grid_times(pulse_end))]
    return (f"Vgrid grid 0 pwl({' '.join(f'{time:.6g} {value:g}' for time, value in corners)})\n"
            f"Rgrid grid 0 1k")


def kick_shape():
    """Corners of the kick's shape: up at KICK for KICK_WIDTH, then down for as long."""
    edge = 20e-12
    return [(0, 0), (KICK, 0), (KICK + edge, 1), (KICK + KICK_WIDTH, 1), (KICK + KICK_WIDTH + 2 * edge, -1),
            (KICK + 2 * KICK_WIDTH + edge, -1), (KICK + 2 * KICK_WIDTH + 2 * edge, 0)]


def kick_runs(fallback=False, name="kick"):
    """Control lines that follow a lock deck's runs: the detector held reset, its inputs at 0 V, the grid gone and
    the kick's shape in place, then runs without and with the kick, written to name_MODE_KICK.txt."""
    stop = KICK + KICK_DELAY + KICK_WINDOW + 1e-9
    mode = int(fallback)
    runs = [f"alter @{source}[pwl] = [ 0 0 1 0 ]" for source in ("venable", "vref", "vfb", "vgrid")]
    runs.append(f"alter @vshape[pwl] = [ {' '.join(f'{time:.6g} {value}' for time, value in kick_shape())} ]")
    for kick in (0, 1):
        if kick:
            runs.append(f"alter @gkick[gain] = {KICK_CURRENT:.3g}")
        runs += [f"tran 2p {stop:.6g} 0 {KICK_STEP:.3g}",
                 f"wrdata {name}_{mode}_{kick}.txt v(vctrl) v(xcp.rep) v(xcp.pgate) v(xcp.dump)"]
    return runs


def kick_waves(fallback=False, name="kick"):
    """The runs without and with the kick that kick_runs wrote."""
    return [read_wrdata(folder() / f"{name}_{int(fallback)}_{kick}.txt") for kick in (0, 1)]


def lock_deck(vdd, offsets, name, step, cycles, options="", fallback=False, tail=0.0, kick=False):
    """One transient per offset of the feedback edge, each written to its own file, over cycles reference periods
    from the first edge and tail after them; with kick, the kick runs after them (kick_runs, read by kick_waves).
    Each later offset moves the feedback edge by alter, without a reset: the deck is parsed once (its brackets
    moved by at most 0.00001 ps against a reset before each)."""
    stop = FIRST_EDGE + cycles * PERIOD + tail
    high = PERIOD / 2 - EDGE

    def feedback(offset):
        return f"0 {vdd} {FIRST_EDGE + offset:.10g} {EDGE:.6g} {EDGE:.6g} {high:.6g} {PERIOD:.6g}"

    runs = []
    for index, offset in enumerate(offsets):
        if index:
            runs.append(f"alter @vfb[pulse] = [ {feedback(offset)} ]")
        runs += [f"tran 2p {stop:.6g} 0 {step:.3g}",
                 f"wrdata {name}_{index}.txt v(ref) v(fb) v(upb) v(dn) v(vctrl) i(vsense)"]
    if kick:
        runs += kick_runs(fallback)
    # the kick's source, idle until kick_runs shapes it
    kicker = "Vshape shape 0 pwl(0 0 1 0)\nGkick 0 vctrl shape 0 0" if kick else ""
    body = f"""
Vsupply vdd 0 {vdd}
{BIAS}
{loads("ib_vco", "ib_div", "ib_c2c", "ib_out", "ib_bank")}
{code_sources(vdd)}
Vfallback fallback 0 {vdd if fallback else 0}
Vpreset preset 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
Venable pfd_en 0 pwl(0 0 1n 0 1.05n {vdd})
Vref ref_source 0 pulse(0 {vdd} {FIRST_EDGE:.6g} {EDGE:.6g} {EDGE:.6g} {high:.6g} {PERIOD:.6g})
Rref ref_source ref {SOURCE_OHMS}
Vfb fb_source 0 pulse({feedback(offsets[0])})
Rfb fb_source fb {SOURCE_OHMS}
Xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb pump icp0 icp1 icp2 icp3 fallback ib_cp vdd 0 cp
Vsense pump vctrl 0
Xlpf vctrl preset fallback vdd 0 lpf
Xcomparators vctrl vc_hi vc_lo ib_cmp vdd 0 vcomp
Coscillator vctrl 0 {OSCILLATOR_LOADS[int(fallback)]:.4g}
{kicker}
{OPERATING_POINT}
{options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
"""
    path = deck(name, body)
    run(path)
    return [read_wrdata(folder() / f"{name}_{index}.txt") for index in range(len(offsets))]


def kick_response(still, kicked, node):
    """The kicked run's node less the still run's, on the kicked run's time points."""
    return kicked["time"], kicked[node] - np.interp(kicked["time"], still["time"], still[node])


def net_charge(wave, vdd, cycles):
    """The pump's net charge into vctrl per reference cycle (C), over the last cycles."""
    edges = edge_times(wave["time"], wave["v(ref)"], vdd / 2, cycles)
    return charge_per_cycle(wave["time"], wave["i(vsense)"], edges, CHARGE_CYCLES)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fallback", action="store_true",
                        help="lock runs, gain runs and figures in fallback mode, each figure named fallback_*")
    fallback = parser.parse_args().fallback
    prefix = "fallback_" if fallback else ""
    vdd = corner()["vdd"]
    if fallback:
        say("pump bench in fallback mode: every segment follows vctrl, the pump at an eighth")

    # The oscillator's gain runs, one deck a control voltage, go beside the detector's and pump's decks, which do
    # not need them
    band, segments = preset_codes()
    gain_pool = ThreadPoolExecutor(max_workers=len(CONTROLS))
    gain_runs = [gain_pool.submit(started, vdd, band, segments, [control], f"started{index}", fallback)
                 for index, control in enumerate(CONTROLS)]
    gain_pool.shutdown(wait=False)

    up, down, resistor = pump_current(vdd, fallback)
    icp = (up + down) / 2
    say(f"pump at 0.6 V: up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA, "
        f"mismatch {(up - down) / icp * 100:.2f}%, filter resistor {resistor / 1e3:.2f} kOhm")
    figure(f"{prefix}icp_r_v", icp * resistor)

    brackets = []

    def charges_at(centre):
        offsets = tuple(centre + offset for offset in OFFSETS)
        waves = lock_deck(vdd, offsets, "offsets", BRACKET_STEP, BRACKET_CYCLES, BRACKET_OPTIONS, fallback,
                          BRACKET_TAIL)
        brackets[:] = waves
        charges = [net_charge(wave, vdd, BRACKET_CYCLES) for wave in waves]
        say("net charge per cycle: " + ", ".join(f"{o * 1e12:+.0f} ps {q * 1e15:+.4f} fC"
                                                  for o, q in zip(offsets, charges)))
        return offsets, charges

    # A pump that balances far from step (an up current at half the down current puts it past 0.6 ns at tt) gets its
    # brackets centred again on the estimate, as the model bench's charge runs are.
    estimate, offsets, charges = centred(charges_at, balance_offset)
    estimate = round(estimate, 13)

    # The locked run's grid is fine through the pulses of the last brackets run, which lie either side of its own.
    edges = FIRST_EDGE + np.arange(BRACKET_CYCLES + 1) * PERIOD
    pulse_end = max(latest_pulse_end(wave["time"], wave["v(upb)"], wave["v(dn)"], vdd / 2, edges)
                    for wave in brackets)
    say(f"bracket pulses end {pulse_end * 1e12:.1f} ps after the reference edge: locked grid of 10 ps to "
        f"{(GRID[0] + fine_count(pulse_end) * GRID[2]) * 1e12:.0f} ps")

    # The charge is not quite linear in the offset, so the locked run's own charge refines the estimate
    # against the offset on the other side of zero. The kick runs follow in the same deck.
    (locked,) = lock_deck(vdd, (estimate,), "locked", LOCKED_GRID_STEP, CYCLES, breakpoints(CYCLES, pulse_end),
                          fallback, kick=True)
    residual = net_charge(locked, vdd, CYCLES)
    other = 0 if (charges[0] > 0) != (residual > 0) else 1
    balance = balance_offset((estimate, offsets[other]), (residual, charges[other])) if residual else estimate
    say(f"in lock at {estimate * 1e12:+.2f} ps: net charge per cycle {residual * 1e15:+.4f} fC, "
        f"balance {balance * 1e12:+.2f} ps")
    figure(f"{prefix}static_phase_error_ps", balance * 1e12)

    start = FIRST_EDGE + (CYCLES - MEASURED_CYCLES) * PERIOD
    figure(f"{prefix}overlap_ps", overlap(locked["time"], locked["v(upb)"], locked["v(dn)"], vdd / 2, start) * 1e12)
    ripple = fundamental(locked["time"], locked["v(vctrl)"], REFERENCE, MEASURED_CYCLES)
    say(f"ripple at {REFERENCE / 1e6:.1f} MHz {ripple * 1e6:.2f} uV")

    # The figure is pgate's ringing in the mode of the lock runs above: pgate is the gate of the up sources. The
    # equalising error (rep - vctrl) and dump go to the log. The other mode's kick is its own bench's figure
    # (pump_fallback), so it is not run here.
    still, kicked = kick_waves(fallback)
    for wave in (still, kicked):
        wave["error"] = wave["v(xcp.rep)"] - wave["v(vctrl)"]
    ratios = {node: kick_decay_ratio(*kick_response(still, kicked, node), KICK, KICK_WINDOW, KICK_DELAY)
              for node in ("v(xcp.pgate)", "error", "v(xcp.dump)")}
    say(f"kick in {'fallback' if fallback else 'normal'} mode, fall over {KICK_DELAY * 1e9:.0f} ns: pgate "
        f"{ratios['v(xcp.pgate)']:.1f} times, rep - vctrl {ratios['error']:.1f}, dump {ratios['v(xcp.dump)']:.1f}")
    figure(f"{prefix}kick_decay_ratio", ratios["v(xcp.pgate)"])

    frequencies = []
    for index, run in enumerate(gain_runs):
        (frequency,), cpu = run.result()
        frequencies.append(frequency)
        SPENT.append(cpu)
        say(f"started{index}: {cpu:.1f} s CPU")
    kvco = gain(frequencies, CONTROLS)
    say(f"oscillator band {band}, {segments} segments{', fallback' if fallback else ''}: "
        f"{frequencies[0] / 1e9:.4f} GHz at {CONTROLS[0]} V, "
        f"{frequencies[1] / 1e9:.4f} GHz at {CONTROLS[1]} V, {kvco / 1e6:.2f} MHz/V")
    figure(f"{prefix}spur_dbc", spur_dbc(kvco, ripple, REFERENCE))

    own = resource.getrusage(resource.RUSAGE_SELF)
    say(f"{len(SPENT)} runs, {sum(SPENT):.1f} s CPU, and this script {own.ru_utime + own.ru_stime:.1f} s")
    figure("cpu_s", sum(SPENT) + own.ru_utime + own.ru_stime)


if __name__ == "__main__":
    guarded(main, "pump")
