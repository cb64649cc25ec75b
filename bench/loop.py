"""Closed-loop bench: the PLL from preset codes with a 50 ps phase step, run until settled and held."""

import argparse
import re
import resource
from dataclasses import dataclass

import numpy as np

from bench.blocks import measure_blocks, phase_step
from bench.codes import PUMP_CODE, preset_codes
from bench.ngspice import SimulationError, corner, environment, figure, folder, guarded, level, measures, run, say
from bench.oscillator import STARTUP_HOLD
from meas import loop as measure
from meas.wave import crossings, read_wrdata

LEAVES = ("vco_core", "vco_bank", "div_cml", "cml2cmos", "tspc_div2", "clkgate", "pfd", "cp", "lpf", "bias", "outbuf",
          "vcomp", "refbuf")
LEVELS = ("spice/coil.spice", "spice/vco.spice", "spice/divider.spice", "spice/pll.spice")

REFERENCE_HZ = 187.5e6
DIVISION = 32
PERIOD = 1 / REFERENCE_HZ
EDGE = 50e-12
SOURCE_OHMS = 50
LOAD = 100e-15
PHASE_STEP = 50e-12
TMAX = 3.3e-12
FIRST_DELAY = 1e-9
# Rising feedback edges over which the free-running feedback period is taken before the step: the divider leaves
# restart at 20 ns and its first edge follows about 3 ns later, so the 7th comes near 55 ns, after the bypass
# opens, and the 13th near 87 ns, before the 100 ns checkpoint
PERIOD_EDGES = (7, 13)
# The first offset after the release must be the step within this much, or the step was placed wrongly
STEP_TOLERANCE = 5e-12

# Start-up before the release, settling after it, and the hold over which the figures are taken. The behavioural
# loop settles within 5 ps in 0.4 to 0.6 us, and the transistor loop within 5 ps of its final offset in 0.82 to 0.86
# us. The whole transistor loop costs 8 to 9 ms a step on this machine, and one run of 1.1 us had not finished after
# an hour at fast (doc/notes, the loop bench past its time-out), so two runs serve in its place as the specification
# allows: the settling run on the oscillator and divider fitted at the corner, and ten reference cycles on
# transistors started in lock.
START = 100e-9
SETTLE = 0.9e-6
HOLD_CYCLES = 10
SETTLED_BAND = 5e-12
SAVED = ["v(xpll.ref)", "v(fb)", "v(vctrl)", "i(vsupply)"]

# The fit: the model's settled runs of the oscillator level at the preset codes, over the comparators' window
FIT_CENTRE = 0.6
# The settling run has no 6 GHz node, so its steps follow the detector and pump; the fitted feedback runs
# steadily from the operating point, so a short start serves. The pump's charge a cycle is a small difference of
# two pulses, so the run tightens the truncation error's tolerance (trtol 1 against ngspice's 7) to resolve the
# pulses and lets the steps stretch to 80 ps between them (doc/notes, the loop bench's cost).
SETTLING_START = 30e-9
SETTLING_TMAX = 80e-12
SETTLING_OPTIONS = "trtol=1"
SETTLING_PERIOD_EDGES = (2, 5)
# The run in lock starts with vctrl and the filter's zero node at the settling run's final values and the
# feedback divider held in restart. It is released 6 ps later than the settling run's final offset, because a
# loop that holds lock spreads its offsets under the 2 ps over which the pump's correction has a sign; 6 ps
# decays by about 3 ps in ten cycles through the proportional path. Counted from zero instead, the step vanished
# where the loop's own static offset is near +6 ps (band 13 and four segments at slow).
LOCKED_START = 70e-9
LOCKED_PERIOD_EDGES = (6, 9)
# The run in lock stops once the eleventh reference edge after the release, which closes the tenth cycle, has
# its pump pulse in (half a period later), with 0.3 ns to spare
LOCKED_AFTER = (HOLD_CYCLES + 1) * PERIOD + 0.3e-9
LOCKED_STEP = 6e-12
LOCKED_SAVED = ["v(xpll.tank_p)", "v(xpll.tank_n)"]
LEAST_SPREAD = 2e-12
FILTER_ZERO = "v(xpll.xlpf.zero)"

# The oscillator's start-up bypass is held for the first stretch of every transistor run, as the control logic
# holds it through its start-up step and as the fit holds it, and the feedback divider is released from restart
# once the oscillator runs
RESTART_HOLD = 20e-9


def chosen(argument):
    """Leaves to simulate as behavioural views, from 'all', 'none' or a comma-separated list."""
    if argument in ("", "none"):
        return []
    if argument == "all":
        return list(LEAVES)
    names = [name.strip() for name in argument.split(",") if name.strip()]
    unknown = [name for name in names if name not in LEAVES]
    if unknown:
        raise SystemExit(f"unknown leaves: {', '.join(unknown)}; choose from {', '.join(LEAVES)}")
    if ("vco_core" in names) != ("vco_bank" in names):
        raise SystemExit("vco_core and vco_bank are behavioural together: the phase integrator sits in vco_bank_behav")
    return names


def ports(text, name):
    """Port names of subcircuit name in a netlist text, parameters left out."""
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise SimulationError(f"no .subckt {name}")
    return [word for word in match[1].replace("\n+", " ").split() if "=" not in word]


def without(text, names):
    """A netlist text with the named subcircuits taken out."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in names:
            skipping = True
        elif skipping and words and words[0].lower() == ".ends":
            skipping = False
            continue
        if not skipping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def cells(behavioural):
    """The transistor leaves from the sign-off netlist and the behavioural views, as one file in the run folder."""
    transistors = [name for name in LEAVES if name not in behavioural]
    text = ""
    if transistors:
        text = open(environment("SIGNOFF_NETLIST")).read()
        missing = [name for name in transistors if not re.search(rf"(?im)^\.subckt\s+{name}\s", text)]
        if missing:
            raise SimulationError(f"no transistor netlist for {', '.join(missing)}")
        text = without(text, set(behavioural))
    parts = [text]
    for name in behavioural:
        view = level(f"behav/{name}.spice").read_text()
        pins = " ".join(ports(view, f"{name}_behav"))
        parts += [view, f".subckt {name} {pins}\nXview {pins} {name}_behav\n.ends\n"]
    path = folder() / "cells.spice"
    path.write_text("\n".join(parts))
    return path


@dataclass
class Run:
    """One loop run: the level it simulates, the files it includes, its start, phase step and time after the
    release, its step limit, the feedback edges that give the free-running period, and the vectors it saves. With
    until, the run stops that long after the release instead of at its start plus 1.5 periods plus after."""

    name: str
    top: str
    includes: list
    start: float
    step: float
    after: float
    tmax: float
    period_edges: tuple
    saved: list
    params: str = ""
    preset: bool = True
    hold: dict = None
    options: str = ""
    until: float = None


def deck(run_, vdd):
    """A loop deck, one ngspice run. With the detector held reset and preset on, the run stops at its start; the
    control script then takes the feedback edge that the step is to lead, moves the reference source so that its
    edge at the detector comes the step before that feedback edge, sets the release half a reference period
    earlier, and resumes for the time after the release."""
    band, segments = preset_codes()
    bits = {f"band{k}": (band >> k) & 1 for k in range(5)}
    bits.update({f"seg{k}": int(k < segments) for k in range(7)})
    bits.update({f"icp{k}": (PUMP_CODE >> k) & 1 for k in range(4)})
    bits.update(fallback=0, slew=0)
    codes = "\n".join(f"V{net} {net} 0 {vdd * bit:g}" for net, bit in bits.items())
    codes += f"\nVstartup startup 0 pwl(0 {vdd} {STARTUP_HOLD:.4g} {vdd} {STARTUP_HOLD + 100e-12:.4g} 0)"
    codes += f"\nVrestart restart 0 pwl(0 {vdd} {RESTART_HOLD:.4g} {vdd} {RESTART_HOLD + 100e-12:.4g} 0)"
    high = PERIOD / 2 - EDGE
    half = vdd / 2
    first, last = run_.period_edges
    stop = run_.start + 1.5 * PERIOD + run_.after
    saved = " ".join(run_.saved)
    # Nodes that the bench holds until the start, as an initial condition that survives the transient operating
    # point, which ngspice falls back to here and which ignores .ic
    held = run_.hold or {}
    holds = "\n".join(f"Vhold{k} hold{k} 0 {value:.6f}\nRhold{k} {node} hold{k} 10" for k, (node, value) in
                       enumerate(held.items()))
    freed = "\n".join(f"alter @rhold{k}[resistance] = 1e12" for k in range(len(held)))
    ending = ""
    if run_.until is not None:
        ending = f"let ending = release + {run_.until:.6e}\nstop when time = $&ending\n"
    # A release at 1 s is a placeholder that the control script moves before the run resumes.
    text = f"""* {run_.name}
{chr(10).join(f'.include "{path}"' for path in run_.includes)}
.options method=trap {run_.options}
{run_.params}

* supply, reference and controls
Vsupply vdd 0 {vdd}
Vreference reference 0 pulse(0 {vdd} {FIRST_DELAY:.6e} {EDGE} {EDGE} {high:.6e} {PERIOD:.9e})
Rreference reference ref_in {SOURCE_OHMS}
Vpreset preset 0 {f"pwl(0 {vdd} 1 {vdd} 1.0001 0)" if run_.preset else 0}
Vpfd_en pfd_en 0 pwl(0 0 1 0 1.0001 {vdd})
{codes}

{holds}

* loads
Cload_p clk_out_p 0 {LOAD}
Cload_n clk_out_n 0 {LOAD}

Xpll ref_in clk_out_p clk_out_n fb cnt_clk clk_ctl vctrl vc_hi vc_lo band0 band1 band2 band3 band4 seg0 seg1
+ seg2 seg3 seg4 seg5 seg6 fallback slew startup icp0 icp1 icp2 icp3 preset pfd_en restart vdd 0 {run_.top}

.save {saved}
.control
set wr_singlescale
set wr_vecnames
stop when time = {run_.start:.6e}
tran 1p {stop:.6e} 0 {run_.tmax:.3g}

* feedback period over rising edges {first} to {last}, and the last feedback and reference edges
meas tran fb_span trig v(fb) val={half:g} rise={first} targ v(fb) val={half:g} rise={last}
meas tran fb_last when v(fb)={half:g} rise=last
meas tran ref_last when v(xpll.ref)={half:g} rise=last
let fb_period = fb_span / {last - first}
let target = fb_last + fb_period * ceil(({run_.start:.6e} + {PERIOD / 2 + run_.step:.6e} - fb_last) / fb_period)
let release = target - {run_.step + PERIOD / 2:.6e}
let release_end = release + 100p
let shift = target - {run_.step:.6e} - ref_last
let delay = {FIRST_DELAY:.6e} + shift - {PERIOD:.9e} * floor(shift / {PERIOD:.9e})
print fb_period target release delay
{freed}
alter @vreference[pulse] = [ 0 {vdd} $&delay {EDGE} {EDGE} {high:.6e} {PERIOD:.9e} ]
{f"alter @vpreset[pwl] = [ 0 {vdd} $&release {vdd} $&release_end 0 ]" if run_.preset else ""}
alter @vpfd_en[pwl] = [ 0 0 $&release 0 $&release_end {vdd} ]
{ending}resume
wrdata {run_.name}.txt {saved}
.endc
.end
"""
    path = folder() / f"{run_.name}.sp"
    path.write_text(text)
    return path


# ngspice's limit a run: the whole transistor loop takes about an hour of one core (make loop-whole, outside CI)
RUN_MINUTES = 90
WHOLE_MINUTES = 150


def simulate(run_, vdd):
    """Run one loop deck; return its waveforms and its release time."""
    text, cpu = run(deck(run_, vdd), minutes=WHOLE_MINUTES if run_.name == "loop" else RUN_MINUTES)
    plan = measures(text)
    missing = [name for name in ("fb_period", "target", "release", "delay") if name not in plan]
    if missing:
        raise SimulationError(f"{run_.name} printed no {', '.join(missing)}")
    release = plan["release"]
    say(f"{run_.name}: free-running oscillator before the release {DIVISION / plan['fb_period'] / 1e9:.5f} GHz, "
        f"release at {release * 1e9:.4f} ns, reference source delay {plan['delay'] * 1e12:.2f} ps, "
        f"feedback edge at {plan['target'] * 1e9:.4f} ns")
    data = read_wrdata(folder() / f"{run_.name}.txt")
    say(f"{run_.name}: {len(data['time'])} steps, {cpu:.1f} s CPU, {cpu / len(data['time']) * 1e3:.3f} ms a step, "
        f"{cpu / data['time'][-1] * 1e-6:.0f} s a simulated microsecond")
    return data, release


def settling(data, release, vdd):
    """Offsets after the release, the settling report, and the phase error over the hold."""
    times, offsets = measure.step_offsets(edges(data, "v(xpll.ref)", vdd), edges(data, "v(fb)", vdd), release)
    say(f"first offset after the release {offsets[0] * 1e12:.2f} ps (set {PHASE_STEP * 1e12:.0f} ps)")
    measure.check_step(offsets[0], PHASE_STEP, STEP_TOLERANCE)
    static = measure.static_offset(offsets, HOLD_CYCLES)
    settled = measure.settling_time(times, offsets - static, SETTLED_BAND)
    say("settled within {:.0f} ps of the final {:.2f} ps at {}".format(
        SETTLED_BAND * 1e12, static * 1e12,
        "the end only" if settled is None else f"{(settled - release) * 1e6:.3f} us after the release"))
    np.savetxt(folder() / "loop_offsets.txt", np.column_stack([times - release, offsets]),
               header="time_after_release_s offset_s")
    (folder() / "release.txt").write_text(f"{release:.9e}\n")
    final = {name: measure.time_average(data["time"], data[name], times[-HOLD_CYCLES - 1], data["time"][-1])
             for name in ("v(vctrl)", FILTER_ZERO) if name in data}
    say("over the hold: " + ", ".join(f"{name} {value:.4f} V" for name, value in final.items()))
    return times - release, offsets, measure.phase_error(offsets, HOLD_CYCLES), final


def edges(data, vector, vdd):
    return crossings(data["time"], data[vector], vdd / 2, "rise")


def whole(behavioural, vdd):
    """The whole loop in one run, transistors but for the behavioural leaves named: phase error and power."""
    cell_file = cells(behavioural)
    includes = [environment("SIGNOFF_HEADER"), str(cell_file)] + [str(level(part)) for part in LEVELS]
    data, release = simulate(Run("loop", "pll", includes, START, PHASE_STEP, SETTLE + (HOLD_CYCLES + 0.5) * PERIOD,
                                    TMAX, PERIOD_EDGES, SAVED), vdd)
    times, _, error, _ = settling(data, release, vdd)
    times = times + release
    power = measure.average_power(data["time"], data["i(vsupply)"], vdd, times[-HOLD_CYCLES - 1], times[-1])
    return error, None if behavioural else power, len(data["time"])


def two_runs(vdd):
    """The settling run on the fitted oscillator and divider, then ten reference cycles on transistors started in
    lock, which must show 32 oscillator cycles a feedback cycle and a pump correction of the right sign."""
    band, segments = preset_codes()

    # block measurements at the corner, whose settled oscillator runs also give the settling run its fit
    parameters, pieces = measure_blocks(band, segments, full=False)
    tuned = sorted((point[2], point[4]) for point in pieces["points"]
                   if point[:2] == (band, segments) and not point[3])
    controls, found = [control for control, _ in tuned], [value for _, value in tuned]
    f0, k1, k2 = measure.tuning_fit(controls, found, FIT_CENTRE)
    say(f"fit at band {band}, {segments} segments: " + ", ".join(f"{f / 1e9:.5f} GHz at {v} V" for v, f in
        zip(controls, found)) + f"; f0 {f0 / 1e9:.5f} GHz, {k1 / 1e6:.2f} MHz/V, {k2 / 1e6:.2f} MHz/V2")
    cell_file = cells([])
    header = environment("SIGNOFF_HEADER")
    params = f".param fit_f0={f0:.9e} fit_k1={k1:.6e} fit_k2={k2:.6e}"
    fitted = [header, str(cell_file), str(level("behav/oscillator_fit.spice")), str(level("spice/pll_fitted.spice"))]
    data, release = simulate(Run("settling", "pll_fitted", fitted, SETTLING_START, PHASE_STEP,
                                    SETTLE + (HOLD_CYCLES + 0.5) * PERIOD, SETTLING_TMAX, SETTLING_PERIOD_EDGES,
                                    SAVED + [FILTER_ZERO], params, options=SETTLING_OPTIONS), vdd)
    after, offsets, settling_error, final = settling(data, release, vdd)

    # the model from the same state: the same codes, the same step, and vctrl released from preset at the level
    # where the settling run's preset held it. At fast that lies 7 mV under the lpf cell's own preset level, which
    # would otherwise read as part of the step response.
    preset_level = float(np.interp(release, data["time"], data["v(vctrl)"]))
    model_times, model_offsets = phase_step(parameters, band, segments, vctrl=preset_level, step=PHASE_STEP,
                                            after=SETTLE + (HOLD_CYCLES + 0.5) * PERIOD)
    np.savetxt(folder() / "model_offsets.txt", np.column_stack([model_times, model_offsets]),
               header="time_after_release_s offset_s")
    model_error = measure.trajectory_gap(after, offsets, model_times, model_offsets, PHASE_STEP)
    say(f"model against the settling run: largest gap {model_error:.2f}% of the {PHASE_STEP * 1e12:.0f} ps step")

    includes = [header, str(cell_file)] + [str(level(part)) for part in LEVELS]
    locked_step = measure.static_offset(offsets, HOLD_CYCLES) + LOCKED_STEP
    start_state = {"vctrl": final["v(vctrl)"], FILTER_ZERO[2:-1]: final[FILTER_ZERO]}
    data, release = simulate(Run("locked", "pll", includes, LOCKED_START, locked_step, LOCKED_AFTER,
                                    TMAX, LOCKED_PERIOD_EDGES, SAVED + LOCKED_SAVED + [FILTER_ZERO], preset=False,
                                    hold=start_state, until=LOCKED_AFTER), vdd)
    reference = edges(data, "v(xpll.ref)", vdd)
    feedback = edges(data, "v(fb)", vdd)
    times, offsets = measure.step_offsets(reference, feedback, release)
    say(f"locked: vctrl at the release {np.interp(release, data['time'], data['v(vctrl)']):.4f} V, first offset "
        f"{offsets[0] * 1e12:.2f} ps (set {locked_step * 1e12:.2f} ps)")
    measure.check_step(offsets[0], locked_step, STEP_TOLERANCE)
    after = feedback[feedback > release - PERIOD / 2]
    tank = crossings(data["time"], data["v(xpll.tank_p)"] - data["v(xpll.tank_n)"], 0, "rise")
    counts = measure.cycle_counts(tank, after)
    say(f"locked: oscillator cycles a feedback cycle {', '.join(map(str, counts))}")
    if set(counts) != {DIVISION}:
        raise SimulationError(f"the transistor loop in lock counts {sorted(set(counts))} oscillator cycles a feedback "
                              f"cycle, not {DIVISION}")
    # charge on the filter half a cycle after each reference edge, once that edge's pump pulse is in: its step
    # over the next cycle is the next edge's correction, whatever the filter's own lag between C2 and C1
    middle = times[times + PERIOD / 2 < data["time"][-1]] + PERIOD / 2
    charge = (pieces["c1"] * np.interp(middle, data["time"], data[FILTER_ZERO])
              + pieces["c2"]["segmented"] * np.interp(middle, data["time"], data["v(vctrl)"]))
    steps = np.diff(charge)
    slope = measure.correction_slope(offsets[1:len(steps) + 1], steps, LEAST_SPREAD)
    say(f"locked: offsets {offsets.min() * 1e12:+.2f} to {offsets.max() * 1e12:+.2f} ps, filter charge step "
        f"{slope * 1e3:+.4f} fC a ps of offset")
    power = measure.average_power(data["time"], data["i(vsupply)"], vdd, times[0], times[-1])
    locked_error = measure.phase_error(offsets, HOLD_CYCLES)
    figure("locked_count", counts[0])
    figure("correction_fc_per_ps", slope * 1e3)
    figure("settling_phase_error_ps", settling_error * 1e12)
    figure("locked_phase_error_ps", locked_error * 1e12)
    figure("model_error_pct", model_error)
    return max(settling_error, locked_error), power, len(data["time"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--whole", action="store_true", help="one run of the whole loop instead of the two runs")
    parser.add_argument("--behavioural", default="none",
                        help="with --whole: 'all', 'none' or leaves separated by commas, simulated as behavioural views")
    arguments = parser.parse_args()
    behavioural = chosen(arguments.behavioural)
    if behavioural and not arguments.whole:
        raise SystemExit("--behavioural goes with --whole")
    vdd = corner()["vdd"]
    say(f"loop at {corner()['name']}, band and segments {preset_codes()}, "
        + (f"one whole run, behavioural: {', '.join(behavioural) or 'none'}" if arguments.whole else "two runs"))
    error, power, steps = whole(behavioural, vdd) if arguments.whole else two_runs(vdd)
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = sum(part.ru_utime + part.ru_stime for part in usage)

    figure("phase_error_ps", error * 1e12)
    if power is None:
        say("power is not printed: behavioural views draw no real supply current")
    else:
        figure("power_mw", power * 1e3)
    figure("cpu_s", cpu)
    figure("steps", steps)


if __name__ == "__main__":
    guarded(main, "loop")
