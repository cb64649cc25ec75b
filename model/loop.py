"""Linear phase model of the charge-pump loop: open-loop gain, closed-loop transfers, bandwidth and phase margin."""

import math
from dataclasses import dataclass

import numpy as np


class LoopError(Exception):
    """Loop parameters that are missing, not physical, or give a loop with no crossover."""


@dataclass(frozen=True)
class Loop:
    """One operating point: pump current (A), filter R (ohm), C1 and C2 (F), oscillator gain (Hz/V), division, and
    the detector's delay (s). kvco_pole (Hz) is a first-order lag on the part kvco_lagged of the gain (Hz/V), for
    segment lines that follow vctrl through a network of their own."""

    icp: float
    r: float
    c1: float
    c2: float
    kvco: float
    division: float
    delay: float = 0.0
    kvco_lagged: float = 0.0
    kvco_pole: float = math.inf

    def __post_init__(self):
        for name in ("icp", "r", "c1", "c2", "kvco", "division", "delay", "kvco_lagged", "kvco_pole"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or math.isnan(value):
                raise LoopError(f"{name} is not a number: {value!r}")
        for name in ("icp", "r", "c1", "c2", "kvco", "division", "kvco_pole"):
            if not getattr(self, name) > 0:
                raise LoopError(f"{name} must be positive, not {getattr(self, name)!r}")
        if self.delay < 0 or self.kvco_lagged < 0:
            raise LoopError("the delay and the lagged gain cannot be negative")


def impedance(loop, s):
    """Z(s): R in series with C1, all in parallel with C2."""
    series = loop.r + 1 / (s * loop.c1)
    return series / (1 + s * loop.c2 * series)


def oscillator_gain(loop, s):
    """Kvco in rad/s/V, with the lagged part of it behind its pole."""
    direct = loop.kvco - loop.kvco_lagged
    return 2 * math.pi * (direct + loop.kvco_lagged / (1 + s / (2 * math.pi * loop.kvco_pole)))


def open_loop(loop, s):
    """G(s) = Icp/(2 pi) Z(s) Kvco/s / N exp(-s Td)."""
    return loop.icp / (2 * math.pi) * impedance(loop, s) * oscillator_gain(loop, s) / s / loop.division \
        * np.exp(-s * loop.delay)


def reference_transfer(loop, s):
    """H(s) = N G/(1 + G), from the reference's phase to the oscillator's."""
    gain = open_loop(loop, s)
    return loop.division * gain / (1 + gain)


def oscillator_transfer(loop, s):
    """1/(1 + G), from the free-running oscillator's phase to the locked one."""
    return 1 / (1 + open_loop(loop, s))


def _grid(low=1e3, high=1e10, points=4000):
    return np.logspace(math.log10(low), math.log10(high), points)


def _refine(function, low, high, target, steps=80):
    """Bisection on a log scale for function(f) = target between low and high, function(low) above target."""
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(middle) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def crossover(loop):
    """The highest frequency (Hz) at which |G| falls through 1."""
    frequencies = _grid()
    magnitude = np.abs(open_loop(loop, 2j * math.pi * frequencies))
    above = magnitude >= 1
    if not above[0] or above[-1]:
        raise LoopError("the open-loop gain does not cross unity between 1 kHz and 10 GHz")
    last = np.nonzero(above)[0][-1]
    return _refine(lambda f: abs(open_loop(loop, 2j * math.pi * f)), frequencies[last], frequencies[last + 1], 1.0)


def phase_margin(loop):
    """180 degrees plus the phase of G at the crossover."""
    f = crossover(loop)
    gain = open_loop(loop, 2j * math.pi * f)
    # unwrap along the way to the crossover, since the delay turns the phase past -180 degrees
    frequencies = np.append(_grid(1e3, f, 2000), f)
    phase = np.unwrap(np.angle(open_loop(loop, 2j * math.pi * frequencies)))
    phase -= 2 * math.pi * round((phase[0] + math.pi) / (2 * math.pi))
    return float(180 + math.degrees(phase[-1])) if np.isfinite(gain) else math.nan


def bandwidth(loop):
    """The -3 dB frequency (Hz) of H/N: the highest frequency at which |H|/N falls through 1/sqrt(2)."""
    frequencies = _grid()
    relative = np.abs(reference_transfer(loop, 2j * math.pi * frequencies)) / loop.division
    above = relative >= 1 / math.sqrt(2)
    if not above[0] or above[-1]:
        raise LoopError("the closed-loop response has no -3 dB point between 1 kHz and 10 GHz")
    last = np.nonzero(above)[0][-1]
    return _refine(lambda f: abs(reference_transfer(loop, 2j * math.pi * f)) / loop.division,
                   frequencies[last], frequencies[last + 1], 1 / math.sqrt(2))


def worst(loops, low, high):
    """Bandwidth and phase margin over a set of operating points: the bandwidth farthest outside or nearest to the
    edges of low to high (Hz), and the least phase margin. Returns (bandwidth, margin, index of each)."""
    loops = list(loops)
    if not loops:
        raise LoopError("no operating points")
    if not low < high:
        raise LoopError("the bandwidth limits must rise")
    widths = [bandwidth(loop) for loop in loops]
    margins = [phase_margin(loop) for loop in loops]
    # distance inside the nearer limit, in octaves; negative outside
    room = [min(math.log2(width / low), math.log2(high / width)) for width in widths]
    narrow = int(np.argmin(room))
    least = int(np.argmin(margins))
    return widths[narrow], margins[least], narrow, least
