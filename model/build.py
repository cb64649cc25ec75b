"""Compiling the model's oscillator into a run folder."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent
SOURCE = ROOT / "oscillator.va"
SUBCIRCUIT = ROOT / "pll_model.spice"


class BuildError(Exception):
    """OpenVAF could not compile the oscillator."""


def osdi(folder):
    """Compile model/oscillator.va into folder/oscillator.osdi and return its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "oscillator.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise BuildError(f"openvaf failed on {SOURCE.name}: {(done.stdout + done.stderr).strip()[-400:]}")
    return target


def preamble(folder):
    """Deck lines that load the compiled oscillator before the circuit is read."""
    return f".control\npre_osdi {osdi(folder)}\n.endc\n"
