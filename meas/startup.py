"""Start-up margin of an LC oscillator from the differential admittances of its core and its tank."""

import numpy as np

from meas.wave import MeasureError, read_wrdata

COLUMNS = ("ycore_re", "ycore_im", "ytotal_re", "ytotal_im")


def admittances(path):
    """Frequency (Hz), Ycore and Ytank (S, complex) from the start-up deck's wrdata file: Ytank is the total less
    the core."""
    table = read_wrdata(path, "frequency")
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    frequency = table["frequency"]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not rise point by point")
    core = table["ycore_re"] + 1j * table["ycore_im"]
    total = table["ytotal_re"] + 1j * table["ytotal_im"]
    return frequency, core, total - core


def resonance(frequency, total):
    """The frequency where Im(total) crosses zero going up, linear between points: a parallel resonance, where the
    susceptance runs from inductive to capacitive. Of several, the one with the steepest susceptance, which is
    twice the capacitance across the port: the tank's own, not a load's small resonance."""
    frequency, total = np.asarray(frequency, float), np.asarray(total, complex)
    if frequency.shape != total.shape or frequency.size < 2:
        raise MeasureError("frequency and admittance need one length of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(total))):
        raise MeasureError("a frequency or admittance is not finite")
    susceptance = total.imag
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if not rising.size:
        raise MeasureError(f"no parallel resonance between {frequency[0] / 1e9:.3f} and {frequency[-1] / 1e9:.3f} GHz")
    slopes = (susceptance[rising + 1] - susceptance[rising]) / (frequency[rising + 1] - frequency[rising])
    index = rising[int(np.argmax(slopes))]
    low, high = susceptance[index], susceptance[index + 1]
    return float(frequency[index] + (0 - low) * (frequency[index + 1] - frequency[index]) / (high - low))


def start_margin(frequency, core, tank):
    """f0 (Hz), where Im(Ycore + Ytank) = 0, and the margin -Re(Ycore(f0)) / Re(Ytank(f0)). A tank without loss at
    f0 has no margin to read."""
    frequency, core, tank = np.asarray(frequency, float), np.asarray(core, complex), np.asarray(tank, complex)
    if not frequency.shape == core.shape == tank.shape:
        raise MeasureError("frequency, Ycore and Ytank need one length")
    f0 = resonance(frequency, core + tank)
    conductance = np.interp(f0, frequency, tank.real)
    if not conductance > 0:
        raise MeasureError(f"the tank's conductance at {f0 / 1e9:.4f} GHz reads {conductance:.3g} S")
    return f0, float(-np.interp(f0, frequency, core.real) / conductance)
