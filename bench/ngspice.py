"""Decks for the command benches: the corner's header, the cells' netlist, our levels, and one ngspice run."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from meas.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
# The kit's standard cells, which a plain deck includes by name from the kit's sourcepath (its .spiceinit)
STANDARD_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
                  / "sg13g2_stdcell.spice")
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|undefined parameter|too (few|many) (parameters|args)|could not find", re.I | re.M)


class SimulationError(Exception):
    """ngspice failed, or said something that makes its results worthless."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run the bench through signoff (signoff sim signoff/pll.toml BENCH)")
    return value


def folder():
    path = Path(environment("SIGNOFF_DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def corner():
    """The corner's name, supply, temperature and coil Q as the run was given them."""
    return {"name": environment("SIGNOFF_CORNER"), "vdd": float(environment("SIGNOFF_VDD")),
            "temp": float(environment("SIGNOFF_TEMP")), "coil_q": float(os.environ.get("SIGNOFF_COIL_Q", "11"))}


def level(name):
    """A file of ours that the decks include: a level above the leaf cells, or a behavioural view."""
    path = ROOT / name
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    return path


def deck(name, body, includes=()):
    """Write a deck into the run folder and return its path."""
    lines = [f"* {name}", f'.include "{environment("SIGNOFF_HEADER")}"', f'.include "{environment("SIGNOFF_NETLIST")}"']
    lines += [f'.include "{level(part)}"' for part in includes]
    path = folder() / f"{name}.sp"
    path.write_text("\n".join(lines + [body.strip(), ".end", ""]))
    return path


def plain_deck(path, name, values, output):
    """A plain deck of bench/decks filled in for one run: its .param line naming exactly the keys of values, in
    order, takes their values; the corner's header and the cells' netlist take the place of its own includes of
    header.spice and of build/; our levels under spice/ are included by their path, and the kit's standard cells
    by theirs; and the file that it writes with wrdata, output, is named after the run (None for a deck that only
    prints). Written into the run folder as name.sp."""
    text = path.read_text()
    line = re.compile(r"(?m)^\.param " + " ".join(rf"{key}=\S+" for key in values) + "$")
    if not line.search(text):
        raise SimulationError(f"{path.name} has no '.param {'= '.join(values)}=' line to fill in")
    text = line.sub(".param " + " ".join(f"{key}={value}" for key, value in values.items()), text)
    text, found = re.subn(r"(?m)^\.include header\.spice\n", "", text)
    if not found:
        raise SimulationError(f"{path.name} does not include header.spice")
    text = re.sub(r"(?m)^\.include \.\./\.\./build/\S+\n", "", text)
    text = re.sub(r"(?m)^\.include \.\./\.\./spice/(\S+)$", lambda match: f'.include "{ROOT / "spice" / match[1]}"',
                  text)
    text = re.sub(r"(?m)^\.include sg13g2_stdcell\.spice$", lambda match: f'.include "{STANDARD_CELLS}"', text)
    title, rest = text.split("\n", 1)
    text = "\n".join([title, f'.include "{environment("SIGNOFF_HEADER")}"',
                      f'.include "{environment("SIGNOFF_NETLIST")}"', rest])
    if output is not None:
        if f"wrdata {output}" not in text:
            raise SimulationError(f"{path.name} writes no {output}")
        text = text.replace(f"wrdata {output}", f"wrdata {name}.txt")
    target = folder() / f"{name}.sp"
    target.write_text(text)
    return target


def supervise(process, minutes, what, group=False):
    """Wait for a child with a time-out; returns its exit code and its own CPU seconds. Past the time-out the child
    (with its process group, for one started in a session of its own) is killed and the run fails."""
    # wait4 gives this child's own CPU time, which the shared RUSAGE_CHILDREN of parallel runs does not
    deadline = time.monotonic() + minutes * 60
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            if group:
                os.killpg(process.pid, 9)
            else:
                process.kill()
            os.wait4(process.pid, 0)
            process.returncode = -9
            raise SimulationError(f"{what} ran past {minutes} minutes")
        time.sleep(0.2)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run(path, minutes=30):
    """Run one deck in batch mode and return its log, with CPU seconds added. Any error raises."""
    log = path.with_suffix(".log")
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=path.parent, stdout=output,
                                   stderr=subprocess.STDOUT)
        code, cpu = supervise(process, minutes, path.name)
    text = log.read_text(errors="replace")
    found = ERRORS.search(text)
    if code != 0 or found:
        raise SimulationError(f"{path.name}: ngspice exit {code}" + (f", '{found.group(0)}'" if found else "") + f"; see {log}")
    return text, cpu


def measures(text):
    """The values of .meas lines in a log, by lower-case name. A failed measure is an error."""
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", text)
    if failed:
        raise SimulationError(f"measure {failed[0][0] or failed[0][1]} failed")
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*(?:$|\s)", text)}


def figure(name, value):
    """A figure for signoff: the only lines a bench prints on standard output."""
    print(f"{name} = {value:.6g}", flush=True)


def own_check_end(misses, headline):
    """The close of an own check: its CPU as the figure cpu_s, then, where anything missed, the headline and the
    misses as the last line on standard error, where sign-off quotes it, and exit 1."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)
    if misses:
        print(f"{headline}: {', '.join(misses)}", file=sys.stderr)
        sys.exit(1)


def say(text):
    """A progress line for bench.log in the run folder. Sign-off reads standard output and standard error alike
    for figures and errors, so nothing else may go there."""
    with open(folder() / "bench.log", "a") as log:
        log.write(text.rstrip() + "\n")


def guarded(main, name):
    """Run a bench's main; a failed simulation or measurement goes to bench.log and exits 1."""
    try:
        main()
    except (SimulationError, MeasureError) as problem:
        say(f"{name} bench failed: {problem}")
        sys.exit(1)
