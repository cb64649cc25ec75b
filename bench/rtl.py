"""Compiling the control logic's RTL for Icarus and for the d_cosim view."""

import subprocess
from pathlib import Path

from bench.ngspice import ROOT, SimulationError

SOURCES = sorted((ROOT / "rtl").glob("*.sv"))


def build(folder, defines=(), top="pll_ctrl", extra=(), name="pll_ctrl.vvp"):
    """Compile the RTL (and any extra testbench files) into folder/name and return its path. defines are
    NAME or NAME=VALUE strings."""
    if not SOURCES:
        raise SimulationError(f"no SystemVerilog sources in {ROOT / 'rtl'}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / name
    command = ["iverilog", "-g2012", "-o", str(output), "-s", top]
    command += [f"-D{define}" for define in defines]
    command += [str(path) for path in SOURCES] + [str(path) for path in extra]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / (Path(name).stem + ".build.log")).write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not output.is_file():
        raise SimulationError(f"iverilog failed on the RTL (exit {done.returncode}): {done.stderr.strip()[:400]}")
    return output
