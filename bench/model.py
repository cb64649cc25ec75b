"""Model bench: the blocks measured at the corner, then the loop model's bandwidth, phase margin and lock time."""

import argparse
import os
import re
import resource
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import rtl
from bench.blocks import (DIVISION, IGNORED, PERIOD, REFERENCE_HZ, charge_current, fill, measure_blocks,
                          write_measured)
from bench.codes import preset_codes
from bench.ngspice import ERRORS, ROOT, SimulationError, corner, figure, folder, guarded, say
from meas import model as measure
from meas.wave import MeasureError, read_wrdata
from model import loop
from model.build import osdi

BANDWIDTH_LIMITS = (2e6, 4e6)

# Cold starts, each with the divider starting at its own phase, two at a time, each in its own folder.
# The code ladder: the oscillator detuned so that 6 GHz lies at eighths of one band step, from a band with four
# segments at 0.6 V to the next, each place from its own band across the table. A band step is four to six segment
# steps, so the places fall all over the segment ladder and the comparator window, and the band search starts
# from band 16 towards every part of the table; the place half-way there, where a count window cannot tell the
# two bands apart, lies on the start band.
LADDER_BANDS = (1, 5, 9, 12, 16, 20, 24, 30)
# Recalibration: cold starts on the oscillator as measured that step it 2% and 4% lower 0.5 us after lock, so that
# 6 GHz moves several bands up, and run on through the loss of lock to lock again; their first lock is the cold
# start of the oscillator as measured
RELOCK_STEPS = (-0.02, -0.04)
RELOCK_PHASES = (0.2, 0.6)
RELOCK_SETTLE = 0.5e-6
# Fallback's cold starts, for the comparison of the modes: the oscillator as measured, and detuned so that 6 GHz
# lies half-way between a band and the next from either end of the band table and half-way there
LOCK_BANDS = (None, 1, 8, 24, 30)
LOCK_PHASES = (0.1, 0.3, 0.5, 0.7, 0.9)
LOCK_STOP = 25e-6
RELOCK_STOP = 80e-6
# cases run side by side, the relock cases, the longest, first
SIMULTANEOUS = 4
LOCK_MINUTES = 10
RELOCK_MINUTES = 20
# The control logic's outputs (restart and the detector's enable among them) follow a clk_ctl edge by a delay
# that flow/pll_ctrl.sdc bounds on the routed logic: the model takes the late bound at slow and typical corners and
# the early bound at fast ones (process ff)
SDC = ROOT / "flow" / "pll_ctrl.sdc"
# A fallback cold start writes control = 0x05 (mode fallback, tracking enabled) once rst_n is released, well before
# start-up ends (24 clk_ctl cycles at the least), so the first calibration runs in fallback. The strobe lasts six
# clk_ctl cycles and address and data are held throughout.
FALLBACK_WRITE = 1.05e-6
FALLBACK_STROBE = 6 * 2 * PERIOD
FALLBACK_DATA = 0x05


# Loop equations over the window

def loops_over_window(pieces, mode):
    """Loop operating points across the comparator window in one mode, with the measured gains. The pump's gain
    is the table's up and down currents, each scaled by the charge per unit offset that the detector and pump give
    around the balance (pump_dynamics, measured in segmented mode and used in both), so a pump that balances far
    from step, where only one pulse's width moves, has that pulse's current alone. In fallback the gain beyond the
    tracking segment's reaches vctrl through the segment lines' pole."""
    points = []
    for index, vctrl in enumerate(pieces["window"]):
        icp = charge_current(pieces["tables"][mode], vctrl, pieces["up_gain"], pieces["down_gain"])
        kvco = pieces["gains"][mode][index]
        lagged = kvco - pieces["gains"]["segmented"][index] if mode == "fallback" else 0.0
        points.append((vctrl, loop.Loop(icp=float(icp), r=pieces["r"], c1=pieces["c1"], c2=pieces["c2"][mode],
                                        kvco=float(kvco), division=DIVISION, delay=PERIOD / 2 + pieces["delay"],
                                        kvco_lagged=float(max(lagged, 0.0)), kvco_pole=pieces["pole"])))
    return points


def loop_figures(pieces):
    """Bandwidth and margin, the worst over the comparator window, in both modes; the window's ends and the C2
    that each mode sees at vctrl (design review, LR-9 and LR-12)."""
    figure("window_low_v", pieces["window"][0])
    figure("window_high_v", pieces["window"][-1])
    for mode in ("segmented", "fallback"):
        figure(f"c2_{mode}_ff", pieces["c2"][mode] * 1e15)
    for mode, prefix in (("segmented", ""), ("fallback", "fallback_")):
        points = loops_over_window(pieces, mode)
        for vctrl, point in points:
            say(f"{mode} at {vctrl:.3f} V: Icp {point.icp * 1e6:.1f} uA, Kvco {point.kvco / 1e6:.2f} MHz/V, "
                f"bandwidth {loop.bandwidth(point) / 1e6:.3f} MHz, margin {loop.phase_margin(point):.2f} deg")
        width, margin, narrow, least = loop.worst([point for _, point in points], *BANDWIDTH_LIMITS)
        say(f"{mode}: worst bandwidth at {points[narrow][0]:.3f} V, least margin at {points[least][0]:.3f} V")
        figure(f"{prefix}bandwidth_mhz", width / 1e6)
        figure(f"{prefix}phase_margin_deg", margin)


# Lock time

def lock_cases(fit, fallback=False):
    """Name, detune, divider phase and oscillator step of each cold start: the code ladder's places and the
    relock cases, or in fallback the oscillator as measured and four cases with 6 GHz half-way between a band and
    the next."""
    target = DIVISION * REFERENCE_HZ
    cases = []
    if fallback:
        for near, phase in zip(LOCK_BANDS, LOCK_PHASES):
            detune = 0.0
            if near is not None:
                between = (fit.frequency(near, 4, 0.6) + fit.frequency(near + 1, 4, 0.6)) / 2
                detune = target / between - 1
            cases.append((f"fallback_lock_{'measured' if near is None else f'band{near}'}", detune, phase, 0.0))
    else:
        places = len(LADDER_BANDS)
        for place, band in enumerate(LADDER_BANDS):
            low, high = fit.frequency(band, 4, 0.6), fit.frequency(band + 1, 4, 0.6)
            segment = fit.frequency(band, 5, 0.6) - low
            point = low + (high - low) * place / places
            say(f"ladder{place}: 6 GHz at {place}/{places} of the step from band {band} to {band + 1} with four "
                f"segments at 0.6 V ({low / 1e9:.4f} to {high / 1e9:.4f} GHz, {(high - low) / segment:.2f} segment "
                f"steps), {(point - low) / segment:.2f} segment steps over band {band}'s")
            cases.append((f"ladder{place}", target / point - 1, (place + 0.5) / places, 0.0))
        cases += [(f"relock{-round(step * 100)}pct", 0.0, phase, step)
                  for step, phase in zip(RELOCK_STEPS, RELOCK_PHASES)]
    say("lock cases, start band 16 at: " + ", ".join(
        f"{fit.frequency(16, 4, 0.6) * (1 + detune) / 1e9:.4f} GHz ({name}, detune {detune:+.4f}, phase {phase:.4g}"
        + (f", step {step:+.2f}" if step else "") + ")" for name, detune, phase, step in cases))
    return cases


def release_delays(text):
    """The late and early bounds (s) that the constraints' text sets on the logic's release of restart and the
    detector's enable after a clk_ctl edge, as 'set release_late NS' and 'set release_early NS'."""
    found = {}
    for name in ("release_late", "release_early"):
        values = re.findall(rf"(?m)^set {name} ([0-9.]+)\s*$", text)
        if len(values) != 1:
            raise SimulationError(f"the constraints set {name} {len(values)} times, not once")
        found[name] = float(values[0]) * 1e-9
    if not 0 < found["release_early"] < found["release_late"]:
        raise SimulationError("the constraints' early release bound is not under the late one")
    return found["release_late"], found["release_early"]


def logic_delay():
    """The logic's delay from a clk_ctl edge to its outputs that the model takes at this corner."""
    late, early = release_delays(SDC.read_text())
    fast = os.environ.get("SIGNOFF_PROCESS") == "ff"
    say(f"logic: outputs {(early if fast else late) * 1e9:.3f} ns after a clk_ctl edge, the constraints' "
        f"{'early' if fast else 'late'} bound")
    return early if fast else late


def fallback_deck(path, vdd):
    """The cold-start deck with the register write of fallback mode after reset, and the fallback line saved."""
    text = path.read_text()
    end = FALLBACK_WRITE + FALLBACK_STROBE
    lines = {"Vwe cfg_we 0 0": f"Vwe cfg_we 0 pwl(0 0 {FALLBACK_WRITE:.6g} 0 {FALLBACK_WRITE + 100e-12:.6g} {vdd} "
                                 f"{end:.6g} {vdd} {end + 100e-12:.6g} 0)",
             "let lock_bit = v(lock) gt half": "let lock_bit = v(lock) gt half\nlet fallback_bit = v(fallback) gt half",
             "wrdata model_lock.txt band segments lock_bit": "wrdata model_lock.txt band segments fallback_bit lock_bit"}
    lines.update({f"Vdata{bit} cfg_wdata{bit} 0 0": f"Vdata{bit} cfg_wdata{bit} 0 {vdd}"
                  for bit in range(8) if (FALLBACK_DATA >> bit) & 1})
    for old, new in lines.items():
        if text.count(old) != 1:
            raise SimulationError(f"{path.name} has no single line '{old}' to change for fallback")
        text = text.replace(old, new)
    path.write_text(text)


def lock_run(parameters, name, detune, phase, step, delay, program, compiled, fallback=False):
    """One cold start in its own folder, in fallback mode if asked; returns its lock time, or None where the loop
    is not locked at the end of the run or cal_fail was set. With a step, returns its first lock time and the
    recalibration's time from the loss of lock to lock again, each None where it did not come (see relock)."""
    work = folder() / name
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    shutil.copy(program, work / program.name)
    shutil.copy(compiled, work / "oscillator.osdi")
    write_measured(parameters, work)
    values = {"vdd": corner()["vdd"], "detune": detune, "phase0": phase, "stop": RELOCK_STOP if step else LOCK_STOP,
              "logic_delay": delay, "step": step, "settle": RELOCK_SETTLE}
    path = fill("model_lock", values, work)
    if fallback:
        fallback_deck(path, corner()["vdd"])
    minutes = RELOCK_MINUTES if step else LOCK_MINUTES
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    (work / "model_lock.log").write_text(text)
    found = ERRORS.search(text) or IGNORED.search(text)
    if done.returncode != 0 or found:
        raise SimulationError(f"{name}: ngspice exit {done.returncode}" + (f", '{found.group(0)}'" if found else ""))
    wave = read_wrdata(work / "model_lock.txt")
    if fallback and not np.all(wave["fallback_bit"][wave["lock_bit"] > 0.5] > 0.5):
        raise SimulationError(f"{name}: the loop locked with the fallback line low after the write of fallback mode")
    if step:
        return relock(name, wave, step)
    # A cold start that does not lock is a result, not a broken run: the bench goes on and withholds lock_time_us
    if np.any(wave["cal_fail_bit"] > 0.5):
        say(f"{name}: cal_fail was set, band {int(wave['band'][-1])}, {int(wave['segments'][-1])} segments, vctrl "
            f"{wave['control'][-1]:.3f} V, {wave['frequency'][-1]:.5f} GHz")
        return None
    if wave["lock_bit"][-1] <= 0.5:
        say(f"{name}: not locked at the end of the run ({wave['time'][-1] * 1e6:.2f} us), band "
            f"{int(wave['band'][-1])}, {int(wave['segments'][-1])} segments, vctrl {wave['control'][-1]:.3f} V, "
            f"{wave['frequency'][-1]:.5f} GHz")
        return None
    locked = measure.lock_time(wave["time"], wave["lock_bit"], 0.5)
    end = wave["time"] >= locked
    say(f"{name}: lock at {locked * 1e6:.3f} us, band {int(wave['band'][-1])}, {int(wave['segments'][-1])} "
        f"segments, vctrl {wave['control'][-1]:.3f} V, {wave['frequency'][-1]:.5f} GHz; held "
        f"{(wave['time'][-1] - locked) * 1e6:.2f} us after, lock low at {np.count_nonzero(wave['lock_bit'][end] < 0.5)} "
        "samples")
    return locked


def relock(name, wave, step):
    """A relock case's first lock time and the recalibration's time, from the loss of lock after the step to lock
    again, each None where it did not come: the second also where cal_fail was set after the step."""
    first = measure.first_lock(wave["time"], wave["lock_bit"], 0.5)
    where = (f"band {int(wave['band'][-1])}, {int(wave['segments'][-1])} segments, vctrl {wave['control'][-1]:.3f} V, "
             f"{wave['frequency'][-1]:.5f} GHz at {wave['time'][-1] * 1e6:.2f} us")
    try:
        stepped, lost, again = measure.relock_times(wave["time"], wave["lock_bit"], wave["detuned"], 0.5)
    except MeasureError as problem:
        say(f"{name}: {problem}; {where}")
        return first, None
    failed = bool(np.any(wave["cal_fail_bit"][wave["time"] >= stepped] > 0.5))
    say(f"{name}: lock at {first * 1e6:.3f} us, oscillator {step:+.0%} at {stepped * 1e6:.3f} us, lock lost at "
        f"{lost * 1e6:.3f} us and set again at {again * 1e6:.3f} us, {(again - lost) * 1e6:.3f} us after the loss; "
        + where + ("; cal_fail was set" if failed else ""))
    return first, None if failed else again - lost


def lock_time(parameters, fit, fallback=False):
    """The worst lock time from power-up over the cold starts, the worst over the ladder's alone, and the worst
    recalibration's time from the loss of lock to lock again over the relock cases (seconds), each None where a
    case did not lock (the last two None in fallback)."""
    program, compiled = rtl.build(folder()), osdi(folder())
    delay = logic_delay()
    runs = lock_cases(fit, fallback)
    order = sorted(range(len(runs)), key=lambda index: runs[index][3] == 0)
    with ThreadPoolExecutor(max_workers=SIMULTANEOUS) as pool:
        started = {index: pool.submit(lock_run, parameters, *runs[index], delay, program, compiled, fallback)
                   for index in order}
        results = [started[index].result() for index in range(len(runs))]
    times = [result[0] if step else result for (_, _, _, step), result in zip(runs, results)]
    relocks = [result[1] for (_, _, _, step), result in zip(runs, results) if step]
    worst_lock = worst_ladder = worst_relock = None
    missed = [run[0] for run, time in zip(runs, times) if time is None]
    if missed:
        say(f"{'fallback_' if fallback else ''}lock_time_us is not printed: {', '.join(missed)} did not lock")
    else:
        worst = int(np.argmax(times))
        say(f"worst lock time {times[worst] * 1e6:.3f} us in {runs[worst][0]}")
        worst_lock = times[worst]
    ladder = [time for run, time in zip(runs, times) if run[0].startswith("ladder")]
    if ladder:
        if any(time is None for time in ladder):
            say(f"ladder_lock_time_us is not printed: {sum(time is None for time in ladder)} of {len(ladder)} "
                "ladder places did not lock")
        else:
            worst_ladder = max(ladder)
    if relocks:
        if any(time is None for time in relocks):
            say("relock_time_us is not printed: a relock case did not lock again without cal_fail")
        else:
            worst_relock = max(relocks)
    return worst_lock, worst_ladder, worst_relock


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fallback", action="store_true",
                        help="cold starts in fallback mode instead, printed as fallback_lock_time_us")
    fallback = parser.parse_args().fallback
    vdd = corner()["vdd"]
    band, segments = preset_codes()
    say(f"model at {corner()['name']}, {vdd} V, loop codes band {band}, {segments} segments"
        + (", cold starts in fallback mode" if fallback else ""))
    parameters, pieces = measure_blocks(band, segments)
    write_measured(parameters, folder())
    loop_figures(pieces)
    figure("bias_settled_us", pieces["bias_settled"] * 1e6)
    locked, ladder, relocked = lock_time(parameters, pieces["fit"], fallback)
    if locked is not None:
        figure(f"{'fallback_' if fallback else ''}lock_time_us", locked * 1e6)
    if ladder is not None:
        figure("ladder_lock_time_us", ladder * 1e6)
    if relocked is not None:
        figure("relock_time_us", relocked * 1e6)
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", sum(part.ru_utime + part.ru_stime for part in usage))


if __name__ == "__main__":
    guarded(main, "model")
