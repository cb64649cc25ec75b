"""Divide-by-N checks on a clock waveform, phasors, and a bisection over a fixed frequency grid."""

import math

import numpy as np

from meas.wave import MeasureError, crossings


def _clean(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time and value differ in shape: {time.shape} and {value.shape}")
    if len(time) < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def cycle_duties(rises, falls):
    """High time over period for each cycle from one rising edge to the next."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the cycle at {start * 1e9:.4g} ns")
        duties.append((inside[0] - start) / (stop - start))
    return np.array(duties)


def worst_duty(duties, centre=0.5):
    """The duty cycle farthest from centre."""
    duties = list(duties)
    if not duties:
        raise MeasureError("no duty cycles to pick the worst of")
    return max(duties, key=lambda duty: abs(duty - centre))


def division(time, value, input_hz, vdd, start, ratio=2, least_periods=8, tolerance=0.03, duty=(0.45, 0.55)):
    """Whether a CMOS clock divides input_hz by exactly ratio after start, with its duty cycle in range.

    Returns (passes, reason, worst duty or None). A waveform that cannot be read raises MeasureError;
    a circuit that fails to divide gives passes False with the reason.
    """
    time, value = _clean(time, value)
    if input_hz <= 0 or vdd <= 0 or ratio < 1:
        raise MeasureError(f"input {input_hz} Hz, supply {vdd} V and ratio {ratio} must be positive")
    window = time >= start
    period = ratio / input_hz
    if time[-1] - start < (least_periods + 1) * period:
        raise MeasureError(f"{(time[-1] - start) * 1e9:.3g} ns after the start holds fewer than "
                           f"{least_periods + 1} output periods")
    time, value = time[window], value[window]

    low, high = value.min(), value.max()
    if low > 0.2 * vdd or high < 0.8 * vdd:
        return False, f"swing {low:.3f} to {high:.3f} V is not rail to rail", None
    rises = crossings(time, value, vdd / 2, "rise")
    falls = crossings(time, value, vdd / 2, "fall")
    if len(rises) < least_periods + 1:
        return False, f"{max(len(rises) - 1, 0)} output periods, {least_periods} expected", None

    periods = np.diff(rises)
    error = np.abs(periods / period - 1)
    if error.max() > tolerance:
        return False, (f"output period {periods[error.argmax()] * 1e12:.1f} ps, "
                       f"{period * 1e12:.1f} ps expected"), None
    try:
        duties = cycle_duties(rises, falls)
    except MeasureError as problem:
        return False, str(problem), None
    worst = worst_duty(duties)
    if not duty[0] <= worst <= duty[1]:
        return False, f"duty cycle {worst * 100:.1f} %", worst
    return True, "divides", worst


def phasor(time, value, hz, start):
    """Complex amplitude of the hz component over whole cycles from start, as A cos(wt + phi) -> A e^(j phi)."""
    time, value = _clean(time, value)
    cycles = math.floor((time[-1] - start) * hz)
    if cycles < 1:
        raise MeasureError(f"less than one cycle of {hz:.4g} Hz after {start * 1e9:.4g} ns")
    grid = np.linspace(start, start + cycles / hz, cycles * 256, endpoint=False)
    sampled = np.interp(grid, time, value)
    return 2 * np.mean(sampled * np.exp(-2j * np.pi * hz * grid))


def bisect_edge(passes, first, last):
    """Last grid index from first towards last at which passes(index) holds, with the number of calls made.

    passes(first) must hold and the passing points must be contiguous from first.
    """
    calls = 0
    if first == last:
        return first, calls
    calls += 1
    if passes(last):
        return last, calls
    good, bad = first, last
    while abs(bad - good) > 1:
        middle = (good + bad) // 2
        calls += 1
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good, calls
