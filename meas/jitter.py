"""Impulse sensitivity, cyclostationary device noise and phase noise for the jitter estimate, and its integrals."""

import math
from pathlib import Path

import numpy as np

from meas.wave import MeasureError


def read_raw(path):
    """Vector names and values (points by vectors) of a real binary ngspice raw file with one plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("ascii", "replace").split("\n")
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip(), value.strip())
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = header.index("Variables:") + 1
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header gives no variable or point count") from None
    if "complex" in fields.get("Flags", "") or fields.get("Flags") is None:
        raise MeasureError(f"{path}: only real plots are read")
    names = [line.split("\t")[2] for line in header[start:start + count] if line.count("\t") >= 2]
    data = blob[marker + len(b"Binary:\n"):]
    if len(names) != count or len(data) != 8 * count * points:
        raise MeasureError(f"{path}: {len(names)} names and {len(data)} bytes for {count} vectors of {points} points")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    return names, values


def device_totals(names):
    """The noise vectors of an ngspice noise plot that are whole devices: onoise_ vectors other than the
    spectrum and the integrals, less the partial sources, which are named as their device followed by '_'."""
    found = [name for name in names if name.startswith("onoise_") and " " not in name
             and name not in ("onoise_spectrum", "onoise_total")]
    wanted = set(found)
    partial = set()
    for name in found:
        cut = name.rfind("_")
        while cut > len("onoise"):
            if name[:cut] in wanted:
                partial.add(name)
                break
            cut = name.rfind("_", 0, cut)
    totals = [name for name in found if name not in partial]
    if not totals:
        raise MeasureError("the noise plot names no device")
    return totals


# Kicks

def kick_phases(reference_edges, kick_times):
    """Phase of each kick in cycles (0 to 1) after the last rising crossing before it in the run without kicks."""
    edges, kicks = np.asarray(reference_edges, float), np.asarray(kick_times, float)
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("the run without kicks needs two or more rising crossings in order")
    index = np.searchsorted(edges, kicks, side="right") - 1
    if len(kicks) == 0 or np.any(index < 0) or np.any(index >= len(edges) - 1):
        raise MeasureError("a kick lies outside the crossings of the run without kicks")
    return (kicks - edges[index]) / (edges[index + 1] - edges[index])


def settled_tail(readings):
    """Phase still to come after the last of a kick's readings, for a response that decays geometrically from
    crossing to crossing. Readings that do not decay give none."""
    if len(readings) < 3:
        return 0.0
    first, second = readings[-2] - readings[-3], readings[-1] - readings[-2]
    if first == 0:
        return 0.0
    ratio = second / first
    return second * ratio / (1 - ratio) if 0 < ratio < 0.9 else 0.0


def kick_shifts(reference_edges, kicked_edges, kick_times, guard, least=4, agree=1e-6):
    """Phase shift (rad) that each kick leaves on the oscillator, read alone before the next one.

    The rising crossings of the run without kicks and of the kicked run are paired by count. An earlier crossing
    in the kicked run is a phase advance, counted positive. Each kick is read at the last crossing more than guard
    before the next kick, plus the geometric tail still to come, and the reading before it is taken off. The runs
    must agree within agree (rad) before the first kick, and each kick needs least crossings of its own.
    """
    reference, kicked = np.asarray(reference_edges, float), np.asarray(kicked_edges, float)
    kicks = np.asarray(kick_times, float)
    if len(kicks) == 0 or np.any(np.diff(kicks) <= 0):
        raise MeasureError("the kicks must be given in time order")
    if abs(len(reference) - len(kicked)) > 1 or min(len(reference), len(kicked)) < 3:
        raise MeasureError(f"{len(reference)} crossings without kicks against {len(kicked)} with them")
    count = min(len(reference), len(kicked))
    reference, kicked = reference[:count], kicked[:count]
    period = np.diff(reference)
    if np.any(period <= 0):
        raise MeasureError("the crossings of the run without kicks are not in order")
    period = np.append(period, period[-1])
    if np.any(np.abs(kicked - reference) > period / 4):
        raise MeasureError("the kicked run drifted more than a quarter cycle from the run without kicks")
    phase = -2 * math.pi * (kicked - reference) / period

    before = reference < kicks[0] - guard
    if not np.any(before):
        raise MeasureError("no crossing before the first kick")
    if np.max(np.abs(phase[before])) > agree:
        raise MeasureError(f"the runs differ by {np.max(np.abs(phase[before])):.3g} rad before the first kick")
    settled = [phase[before][-1]]
    ends = np.append(kicks[1:] - guard, np.inf)
    for kick, end in zip(kicks, ends):
        own = phase[(reference > kick) & (reference < end)]
        if len(own) < least:
            raise MeasureError(f"the kick at {kick * 1e9:.4f} ns has {len(own)} crossings of its own, {least} needed")
        settled.append(own[-1] + settled_tail(own))
    return np.diff(settled)


def linearity(single, double):
    """A doubled kick's shift over twice the shift of a single kick at the same phase."""
    if single == 0 or not math.isfinite(single) or not math.isfinite(double):
        raise MeasureError("the single kick left no finite phase shift")
    return double / (2 * single)


def fourier_fit(phases, values, harmonics):
    """Coefficients a0, a1, b1, a2, b2 ... of a0 + sum(a_n cos 2 pi n phase + b_n sin 2 pi n phase), least squares
    over phases in cycles."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if len(phases) != len(values) or len(phases) < 2 * harmonics + 1:
        raise MeasureError(f"{len(values)} values for {harmonics} harmonics: too few, or unequal to the phases")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasureError("a phase or a value is not finite")
    coefficients, *_ = np.linalg.lstsq(_basis(phases, harmonics), values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return _basis(np.asarray(phases, float), harmonics) @ np.asarray(coefficients, float)


def _basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * n * phases), np.sin(2 * math.pi * n * phases)]
    return np.column_stack(columns)


# Oscillator phase noise

def effective_isf(isf_p, isf_n, density_p, density_n, density_sum):
    """ISF times noise (rad/s per root Hz) of one source at the tank's frozen points.

    isf_p and isf_n (rad/C) are the responses to charge into each tank node. The densities (A^2/Hz) are the
    source's short-circuit current into outp, into outn and into both at once; the last gives the sign of the
    outn part against the outp part. Arrays may carry a second axis of frequency after the points.
    """
    p, n, both = (np.asarray(values, float) for values in (density_p, density_n, density_sum))
    if not (p.shape == n.shape == both.shape) or np.any(p < 0) or np.any(n < 0) or np.any(both < 0):
        raise MeasureError("the three densities must have one shape and none may be negative")
    isf_p, isf_n = np.asarray(isf_p, float), np.asarray(isf_n, float)
    if isf_p.shape != isf_n.shape or isf_p.shape != p.shape[:1]:
        raise MeasureError("one ISF value of each node is needed at every point")
    sign = np.where(both - p - n >= 0, 1.0, -1.0)
    if p.ndim == 2:
        isf_p, isf_n = isf_p[:, None], isf_n[:, None]
    return isf_p * np.sqrt(p) + isf_n * sign * np.sqrt(n)


def oscillator_phase_noise(offsets, white, slow):
    """One-sided phase noise (rad^2/Hz) of the free-running oscillator at offsets (Hz) from one source.

    white holds the effective ISF at the points from the densities at the carrier, and feeds every harmonic but
    the zeroth: its variance over the cycle. slow holds it from the densities at each offset (points by offsets)
    and enters through its mean over the cycle, which carries the source's flicker noise.
    """
    offsets, white, slow = np.asarray(offsets, float), np.asarray(white, float), np.asarray(slow, float)
    if white.ndim != 1 or slow.shape != (len(white), len(offsets)) or len(white) < 4:
        raise MeasureError("the effective ISF needs four or more points, and the slow part one column an offset")
    if np.any(offsets <= 0):
        raise MeasureError("offsets must be positive")
    rate = np.var(white) + np.mean(slow, axis=0) ** 2
    return rate / (2 * math.pi * offsets) ** 2


def modulation_phase_noise(offsets, sensitivities, densities):
    """One-sided phase noise (rad^2/Hz) from one source that moves bias nodes of the tuning, with sensitivities
    (Hz/V) and the source's voltage density (V^2/Hz) at each node (nodes by offsets). The nodes move together."""
    offsets = np.asarray(offsets, float)
    sensitivities = np.asarray(sensitivities, float)
    densities = np.atleast_2d(np.asarray(densities, float))
    if densities.shape != (len(sensitivities), len(offsets)) or np.any(densities < 0):
        raise MeasureError("one non-negative density is needed at each node and offset")
    if np.any(offsets <= 0):
        raise MeasureError("offsets must be positive")
    frequency = sensitivities @ np.sqrt(densities)
    return frequency ** 2 / offsets ** 2


# Loop-side sources

def gated_density(density, white, duty):
    """Mean density of a noise that reaches the output for a share duty of every cycle: the white part at the
    duty, the slow part at its square."""
    if not 0 < duty <= 1:
        raise MeasureError(f"a duty of {duty} is not between 0 and 1")
    density = np.asarray(density, float)
    if np.any(density < 0) or white < 0:
        raise MeasureError("densities cannot be negative")
    return duty ** 2 * density + (duty - duty ** 2) * white


def edge_timing_density(frequencies, current_density, current, window, rate):
    """Timing noise (s^2/Hz) below half the rate of an edge whose node a current (A) charges for a window (s)
    up to its crossing, from the node's short-circuit noise current (A^2/Hz). A slow noise current moves the
    crossing by window/current for each ampere; noise up to 1/(2 window) counts, and the part above half the
    rate folds down as white."""
    frequencies, current_density = np.asarray(frequencies, float), np.asarray(current_density, float)
    if not (current > 0 and window > 0 and rate > 0):
        raise MeasureError("the current, the window and the rate must be positive")
    top = 1 / (2 * window)
    if frequencies[-1] < top or frequencies[0] >= rate / 2 or top <= rate / 2:
        raise MeasureError("the noise must reach from below half the rate to 1/(2 window), above half the rate")
    scale = (window / current) ** 2
    folded = integrate(frequencies, current_density, rate / 2, top) * scale
    below = frequencies < rate / 2
    return frequencies[below], current_density[below] * scale + 2 * folded / rate


# Integrals

def integrate(frequencies, density, low, high):
    """Integral of a density from low to high, taken as a power law between points."""
    frequencies, density = np.asarray(frequencies, float), np.asarray(density, float)
    if len(frequencies) < 2 or len(frequencies) != len(density):
        raise MeasureError("the integral needs two or more frequencies, each with its density")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise MeasureError("a frequency or a density is not finite")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0 or np.any(density <= 0):
        raise MeasureError("frequencies must rise from above zero, and densities must be positive")
    if not frequencies[0] * (1 - 1e-9) <= low < high <= frequencies[-1] * (1 + 1e-9):
        raise MeasureError(f"{low:.4g} to {high:.4g} Hz lies outside {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz")
    logs, levels = np.log(frequencies), np.log(density)
    edges = np.log([low, high])
    inside = (logs > edges[0]) & (logs < edges[1])
    grid = np.concatenate(([edges[0]], logs[inside], [edges[1]]))
    values = np.interp(grid, logs, levels)
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        exponent = (s2 - s1) / (f2 - f1) + 1
        start = math.exp(s1 + f1)
        span = f2 - f1
        total += start * span if abs(exponent) < 1e-9 else start * math.expm1(exponent * span) / exponent
    return total


def fine_offsets(low, high, per_decade):
    """Offsets (Hz) from low to high, evenly on a log scale with per_decade points a decade or more, both ends
    included."""
    if not (0 < low < high and per_decade >= 1):
        raise MeasureError(f"offsets from {low:.4g} to {high:.4g} Hz at {per_decade} a decade: not a rising span")
    return np.logspace(math.log10(low), math.log10(high), math.ceil(per_decade * math.log10(high / low)) + 1)


def log_interpolated(frequencies, density, grid):
    """A density at the grid's frequencies, taken as a power law between the given points (a straight line on
    log-log axes), as integrate takes it. The frequencies must rise from above zero, every density must be
    positive, and the grid must lie within the frequencies."""
    frequencies, density, grid = (np.asarray(values, float) for values in (frequencies, density, grid))
    if len(frequencies) < 2 or len(frequencies) != len(density) or len(grid) == 0:
        raise MeasureError("interpolation needs two or more frequencies, each with its density, and a grid")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density)) and np.all(np.isfinite(grid))):
        raise MeasureError("a frequency or a density is not finite")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0 or np.any(density <= 0):
        raise MeasureError("frequencies must rise from above zero, and densities must be positive")
    if np.min(grid) < frequencies[0] * (1 - 1e-9) or np.max(grid) > frequencies[-1] * (1 + 1e-9):
        raise MeasureError(f"the grid {np.min(grid):.4g} to {np.max(grid):.4g} Hz reaches outside "
                           f"{frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz")
    return np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(density)))


def worst_of(values):
    """The name and value of the largest of named values (a mapping of name to value), such as the jitter at
    each of a set of operating points; the first named wins a tie. Every value must be finite."""
    values = dict(values)
    if not values:
        raise MeasureError("no values to pick the worst of")
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError("a value to pick the worst of is not finite")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def rms_jitter(frequencies, phase_density, carrier, low, high):
    """RMS jitter (s) of a one-sided phase noise (rad^2/Hz) on a carrier (Hz), integrated from low to high."""
    if not carrier > 0:
        raise MeasureError("the carrier must be positive")
    return math.sqrt(integrate(frequencies, phase_density, low, high)) / (2 * math.pi * carrier)


def single_sideband(phase_density):
    """L(f) in dBc/Hz from a one-sided phase noise density."""
    phase_density = np.asarray(phase_density, float)
    if np.any(phase_density <= 0):
        raise MeasureError("a phase noise density must be positive")
    return 10 * np.log10(phase_density / 2)
