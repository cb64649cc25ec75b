"""Logic bench: the RTL through d_cosim around the loop model over the cases in tests/cases, and the reset test."""

import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

from bench import rtl
from bench.ngspice import ROOT, SimulationError, figure, folder, guarded, run as run_deck, say
from meas.logic import evaluate, load, reset_unknowns
from meas.wave import MeasureError
from model.build import osdi

CASES = ROOT / "tests" / "cases"
DECK = ROOT / "bench" / "decks" / "logic_loop.sp"
RESET_BENCH = ROOT / "bench" / "logic_reset.sv"
LEVELS = (ROOT / "model" / "pll_model.spice", ROOT / "model" / "pll_ctrl.spice")
RESET_BITS = 33
VDD = 1.2
CONTROL_PERIOD = 2 / 187.5e6
LINE_EDGE = 100e-12
SIMULTANEOUS = 2
MINUTES = 10
DEFAULTS = {"stop_us": 25.0, "sample_ns": 2.0, "max_step_ps": 100.0, "release_us": 0.1}
# The model senses detector edges to within edge_step. The checks here need them only to a fraction of a
# nanosecond, and 30 ps saves a good part of the steps that the model's 0.5 ps default costs.
MODEL_DEFAULTS = {"phase0": 0.0, "edge_step": 30e-12}


class CaseError(SimulationError):
    """A case file that does not say what the bench needs."""


def read_case(path):
    try:
        case = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise CaseError(f"{path.name}: {problem}") from None
    except OSError as problem:
        raise CaseError(f"{path.name}: {problem.strerror}") from None
    for key in ("title", "stimulus", "check"):
        if key not in case:
            raise CaseError(f"{path.name} has no {key}")
    if not case["check"]:
        raise CaseError(f"{path.name} has no checks")
    case["name"] = path.stem
    return case


def points(case):
    """The runs of a case: one, or one for each value of its sweep."""
    sweep = case.get("sweep", {})
    if not sweep:
        return [{}]
    if len(sweep) != 1:
        raise CaseError(f"{case['name']}: a sweep takes one model parameter")
    (name, values), = sweep.items()
    return [{name: value} for value in values]


def line(events, initial, name):
    """A PWL source for one input from (time, level) steps, each step LINE_EDGE long."""
    steps = sorted(events)
    pieces, level, last = [(0.0, initial)], initial, -1.0
    for at, target in steps:
        if at < last + LINE_EDGE:
            raise CaseError(f"{name}: steps at {last * 1e6:.4g} and {at * 1e6:.4g} us overlap")
        last = at
        if target != level:
            pieces += [(at, level), (at + LINE_EDGE, target)]
            level = target
    text = " ".join(f"{at:.6g} {value * VDD:.4g}" for at, value in pieces)
    return f"V{name} {name}_source 0 pwl({text})\nR{name} {name}_source {name} 1k"


def register_lines(writes):
    """Strobe, address and data lines for the case's register writes. Address and data settle two clk_ctl
    cycles before the strobe rises and hold until the next write sets them, unless the write changes its data
    on purpose during the strobe."""
    events = {"cfg_we": [], "cfg_addr0": [], "cfg_addr1": [], **{f"cfg_wdata{bit}": [] for bit in range(8)}}
    for write in writes:
        for key in ("at_us", "address", "data"):
            if key not in write:
                raise CaseError(f"a write has no {key}")
        start = write["at_us"] * 1e-6
        stop = start + write.get("hold_cycles", 6) * CONTROL_PERIOD
        setup = start - 2 * CONTROL_PERIOD
        address, data = write["address"], write["data"]
        events["cfg_we"] += [(start, 1), (stop, 0)]
        for bit in range(2):
            events[f"cfg_addr{bit}"].append((setup, (address >> bit) & 1))
        for bit in range(8):
            events[f"cfg_wdata{bit}"].append((setup, (data >> bit) & 1))
        if "changed_data" in write:
            change = start + write["change_cycles"] * CONTROL_PERIOD
            for bit in range(8):
                events[f"cfg_wdata{bit}"].append((change, (write["changed_data"] >> bit) & 1))
    lines = []
    for name, steps in events.items():
        merged = {}
        for at, level in steps:
            merged[round(at, 15)] = level
        lines.append(line(list(merged.items()), 0, name))
    return "\n".join(lines)


def stimulus(case, point):
    settings = {**DEFAULTS, **{key: case[key] for key in DEFAULTS if key in case}}
    parameters = {**MODEL_DEFAULTS, **case.get("model", {}), **point}
    unknown = set(parameters) - set(MODEL_DEFAULTS)
    if unknown:
        raise CaseError(f"{case['name']}: the deck passes no model parameter {sorted(unknown)}")
    stop = settings["stop_us"] * 1e-6

    # rst_n starts high and falls at 20 ns: d_cosim sets every input before the RTL's processes wait on it, so
    # a reset held from time 0 would never reach the flops of a domain whose clock has not started.
    reset = [(20e-9, 0), (settings["release_us"] * 1e-6, 1)]
    for low, high in case.get("reset_pulses_us", []):
        reset += [(low * 1e-6, 0), (high * 1e-6, 1)]
    detune = case.get("detune", [[0.0, 0.0]])
    if any(later[0] <= earlier[0] for earlier, later in zip(detune, detune[1:])):
        raise CaseError(f"{case['name']}: detune times must rise")
    detune_text = " ".join(f"{at * 1e-6:.6g} {value:.6g}" for at, value in detune)

    lines = [f"* stimulus of {case['name']}: {case['title']}",
             " ".join([".param"] + [f"{name}={value:.6g}" for name, value in parameters.items()]),
             f".tran {settings['sample_ns']:.4g}n {stop:.6g} 0 {settings['max_step_ps']:.4g}p",
             line(reset, 1, "rst_n"),
             f"Vdetune detune 0 pwl({detune_text})",
             register_lines(case.get("write", []))]
    return "\n".join(lines) + "\n"


def prepare(case, point, index, top, model_osdi):
    """A self-contained run folder for one point of a case, runnable by hand with ngspice -b logic_loop.sp."""
    name = case["name"] + (f"_{index}" if point else "")
    run_folder = top / name
    if run_folder.exists():
        shutil.rmtree(run_folder)
    run_folder.mkdir(parents=True)
    defines = ["PLL_CTRL_TRACE"] + list(case.get("defines", []))
    rtl.build(run_folder, defines)
    shutil.copy(model_osdi, run_folder / "oscillator.osdi")
    for level in LEVELS:
        shutil.copy(level, run_folder / level.name)
    shutil.copy(DECK, run_folder / DECK.name)
    (run_folder / "stimulus.sp").write_text(stimulus(case, point))
    return run_folder


def simulate(run_folder):
    """One ngspice run in its folder; returns the log text and the run's CPU seconds, or raises."""
    return run_deck(run_folder / DECK.name, minutes=MINUTES)


def judge(case, run_folder, text):
    """Failed checks of one run, as lines of text; a check that cannot run counts as failed."""
    misses = []
    try:
        run = load(run_folder / "logic.txt", text)
    except MeasureError as problem:
        return [f"{run_folder.name}: {problem}"]
    for check in case["check"]:
        about = check.get("about", check.get("kind", "?"))
        try:
            passed, words = evaluate(check, run)
        except MeasureError as problem:
            passed, words = False, f"cannot run: {problem}"
        say(f"  {'pass' if passed else 'FAIL'} {about}: {words}")
        if not passed:
            misses.append(f"{run_folder.name}: {about}: {words}")
    return misses


def reset_test(top):
    """Output bits left unknown by reset in Icarus, over every sample of the reset test."""
    work = top / "reset"
    work.mkdir(parents=True, exist_ok=True)
    program = rtl.build(work, top="logic_reset", extra=[RESET_BENCH], name="logic_reset.vvp")
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=120)
    text = done.stdout + done.stderr
    (work / "logic_reset.log").write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"vvp exit {done.returncode} on the reset test")
    unknown, samples = reset_unknowns(text, RESET_BITS)
    say(f"reset test: {samples} samples of {RESET_BITS} output bits, {unknown} unknown")
    return unknown


def run_cases(cases, top):
    """Every point of the cases in its own folder under top, SIMULTANEOUS at a time, each judged as it ends.
    Returns the names of the failed cases, the failed checks as lines of text, whether a run crashed, and the
    runs' CPU seconds."""
    model_osdi = osdi(top)
    runs = [(case, prepare(case, point, index, top, model_osdi))
            for case in cases for index, point in enumerate(points(case))]

    def one(item):
        case, run_folder = item
        try:
            return case, run_folder, *simulate(run_folder), None
        except SimulationError as problem:
            return case, run_folder, None, 0.0, str(problem)

    failed_cases, misses, crashed, total = set(), [], False, 0.0
    with ThreadPoolExecutor(max_workers=SIMULTANEOUS) as pool:
        for case, run_folder, text, cpu, problem in pool.map(one, runs):
            say(f"{run_folder.name}: {case['title']} ({cpu:.0f} s of CPU)")
            total += cpu
            if problem:
                say(f"  FAIL simulation: {problem}")
                failed_cases.add(case["name"])
                crashed = True
                continue
            missed = judge(case, run_folder, text)
            if missed:
                failed_cases.add(case["name"])
                misses += missed
    return failed_cases, misses, crashed, total


def main():
    top = folder()
    unknown = reset_test(top)

    paths = sorted(CASES.glob("logic_*.toml"))
    # LOGIC_CASES=word,word runs only the cases whose names hold a word, while designing
    selected = os.environ.get("LOGIC_CASES")
    if selected:
        paths = [path for path in paths if any(word in path.stem for word in selected.split(","))]
    if not paths:
        raise SimulationError(f"no logic cases in {CASES}")
    cases = [read_case(path) for path in paths]
    failed_cases, _, crashed, total = run_cases(cases, top)

    say(f"CPU of the case runs: {total:.0f} s")
    say("failed cases: " + (", ".join(sorted(failed_cases)) or "none"))
    figure("failures", len(failed_cases))
    figure("cases", len(cases))
    figure("reset_unknowns", unknown)
    if crashed:
        sys.exit(1)


if __name__ == "__main__":
    guarded(main, "logic")
