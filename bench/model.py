"""Model bench: the blocks measured at the corner, then the loop model's bandwidth, phase margin and lock time."""

import argparse
import resource
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import rtl
from bench.blocks import (DIVISION, IGNORED, PERIOD, REFERENCE_HZ, charge_current, fill, measure_blocks,
                          write_measured)
from bench.codes import preset_codes
from bench.ngspice import ERRORS, SimulationError, corner, figure, folder, guarded, say
from meas import model as measure
from meas.wave import read_wrdata
from model import loop
from model.build import osdi

BANDWIDTH_LIMITS = (2e6, 4e6)

# Lock-time cases: the oscillator as measured, and detuned so that 6 GHz lies next to one band from either end
# of the band table and half-way there, each with the divider starting at its own phase. Two run at a time, each
# in its own folder.
LOCK_BANDS = (None, 1, 8, 24, 30)
LOCK_PHASES = (0.1, 0.3, 0.5, 0.7, 0.9)
LOCK_STOP = 25e-6
SIMULTANEOUS = 2
LOCK_MINUTES = 10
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

def lock_cases(fit, prefix=""):
    """Detune, divider phase and a name for each cold start. A detuned case puts 6 GHz half-way between its band
    and the next with four segments at 0.6 V, where a count window cannot tell the two bands apart, so the start
    band (16) lies as far from 6 GHz as this corner's table allows and the segments have to take up the rest."""
    cases = []
    for target, phase in zip(LOCK_BANDS, LOCK_PHASES):
        detune = 0.0
        if target is not None:
            between = (fit.frequency(target, 4, 0.6) + fit.frequency(target + 1, 4, 0.6)) / 2
            detune = DIVISION * REFERENCE_HZ / between - 1
        cases.append((f"{prefix}lock_{'measured' if target is None else f'band{target}'}", detune, phase))
    say("lock cases, start band 16 at: " + ", ".join(
        f"{fit.frequency(16, 4, 0.6) * (1 + detune) / 1e9:.4f} GHz ({name}, detune {detune:+.4f}, phase {phase})"
        for name, detune, phase in cases))
    return cases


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


def lock_run(parameters, name, detune, phase, program, compiled, fallback=False):
    """One cold start in its own folder, in fallback mode if asked; returns its lock time, or None where the loop
    is not locked at the end of the run or cal_fail was set."""
    work = folder() / name
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    shutil.copy(program, work / program.name)
    shutil.copy(compiled, work / "oscillator.osdi")
    write_measured(parameters, work)
    path = fill("model_lock", {"vdd": corner()["vdd"], "detune": detune, "phase0": phase, "stop": LOCK_STOP}, work)
    if fallback:
        fallback_deck(path, corner()["vdd"])
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True,
                              timeout=LOCK_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} ran past {LOCK_MINUTES} minutes") from None
    text = done.stdout + done.stderr
    (work / "model_lock.log").write_text(text)
    found = ERRORS.search(text) or IGNORED.search(text)
    if done.returncode != 0 or found:
        raise SimulationError(f"{name}: ngspice exit {done.returncode}" + (f", '{found.group(0)}'" if found else ""))
    wave = read_wrdata(work / "model_lock.txt")
    if fallback and not np.all(wave["fallback_bit"][wave["lock_bit"] > 0.5] > 0.5):
        raise SimulationError(f"{name}: the loop locked with the fallback line low after the write of fallback mode")
    # A cold start that does not lock is a result, not a broken run: the bench goes on and withholds lock_time_us
    if np.any(wave["cal_fail_bit"] > 0.5):
        say(f"{name}: cal_fail was set, band {int(wave['band'][-1])}, vctrl {wave['control'][-1]:.3f} V")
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


def lock_time(parameters, fit, fallback=False):
    program, compiled = rtl.build(folder()), osdi(folder())
    runs = lock_cases(fit, "fallback_" if fallback else "")
    with ThreadPoolExecutor(max_workers=SIMULTANEOUS) as pool:
        times = list(pool.map(lambda item: lock_run(parameters, *item, program, compiled, fallback), runs))
    missed = [run[0] for run, time in zip(runs, times) if time is None]
    if missed:
        say(f"{'fallback_' if fallback else ''}lock_time_us is not printed: {', '.join(missed)} did not lock")
        return None
    worst = int(np.argmax(times))
    say(f"worst lock time {times[worst] * 1e6:.3f} us in {runs[worst][0]}")
    return times[worst]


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
    locked = lock_time(parameters, pieces["fit"], fallback)
    if locked is not None:
        figure(f"{'fallback_' if fallback else ''}lock_time_us", locked * 1e6)
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", sum(part.ru_utime + part.ru_stime for part in usage))


if __name__ == "__main__":
    guarded(main, "model")
