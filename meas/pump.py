"""Pump measurements: net charge per reference cycle, static phase error, overlap, ripple, spur and kick decay."""

import math

import numpy as np

from meas.wave import MeasureError, crossings


class BalanceOutside(MeasureError):
    """The charge balances outside the offsets run; estimate is the balance extrapolated from the runs, where the
    next runs should be centred."""

    def __init__(self, message, estimate):
        super().__init__(message)
        self.estimate = estimate


def charge_per_cycle(time, current, edges, cycles):
    """Mean charge of a current per edge interval over the last `cycles` intervals.

    The current is integrated by the trapezoid rule, as the simulator integrates it between its own time points.
    """
    time, current, edges = np.asarray(time, float), np.asarray(current, float), np.asarray(edges, float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise MeasureError("time and current must be two lists of the same length, at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasureError("a time or current is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if cycles < 1:
        raise MeasureError("at least one cycle is needed")
    inside = edges[(edges >= time[0]) & (edges <= time[-1])]
    if len(inside) < cycles + 1:
        raise MeasureError(f"{len(inside)} edges inside the waveform, {cycles + 1} needed for {cycles} cycles")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    samples = np.interp(inside[-(cycles + 1):], time, charge)
    return float((samples[-1] - samples[0]) / cycles)


def balance_offset(offsets, charges):
    """The offset at which the net charge per cycle is zero, from a straight-line fit of charge against offset.

    A later feedback edge (larger offset) must give more charge, since the up pulse then outlasts the
    down pulse; a fit that falls instead means the detector or pump is wired the wrong way round. A balance more
    than twice the offsets' span beyond them raises BalanceOutside with the fit's estimate.
    """
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if len(offsets) != len(charges) or len(offsets) < 2:
        raise MeasureError("at least two offsets, each with its charge, are needed")
    if len(set(offsets.tolist())) < 2:
        raise MeasureError("the offsets must differ")
    if not np.all(np.isfinite(charges)):
        raise MeasureError("a charge is not finite")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise MeasureError(f"the charge falls as the feedback edge comes later (slope {slope:.3g}): wrong sign")
    zero = -intercept / slope
    span = offsets.max() - offsets.min()
    if zero < offsets.min() - 2 * span or zero > offsets.max() + 2 * span:
        raise BalanceOutside(f"balance at {zero:.3g} lies far outside the offsets run, so the fit cannot be trusted",
                             float(zero))
    return float(zero)


def pulses(time, value, level, active_low):
    """Start and end of each pulse of a drive across `level`, interpolated between the time points."""
    starts = crossings(time, value, level, "fall" if active_low else "rise")
    ends = crossings(time, value, level, "rise" if active_low else "fall")
    found = []
    for begin in starts:
        later = ends[ends > begin]
        if len(later):
            found.append((begin, later[0]))
    return found


def overlap(time, up_on, down_on, level, start=None):
    """Mean time per pulse that both pump switches are driven on.

    up_on is the active-low up drive (upb) and down_on the active-high down drive (dn), both crossing
    `level`. Only overlaps that begin after `start` count. The crossings are interpolated, so the result is
    not held to the simulator's time step.
    """
    time = np.asarray(time, float)
    widths = []
    for up_start, up_end in pulses(time, np.asarray(up_on, float), level, True):
        for down_start, down_end in pulses(time, np.asarray(down_on, float), level, False):
            begin, end = max(up_start, down_start), min(up_end, down_end)
            if end > begin and (start is None or begin >= start):
                widths.append(end - begin)
    if not widths:
        raise MeasureError("the up and down switches are never on together")
    return float(np.mean(widths))


def latest_pulse_end(time, up_on, down_on, level, edges):
    """Latest end of an up or down pulse after the reference edge before it (s), over every pulse that ends after
    the first edge. up_on is the active-low up drive (upb), down_on the active-high down drive (dn); a pulse still
    on at the waveform's end does not count."""
    time, up_on, down_on, edges = (np.asarray(values, float) for values in (time, up_on, down_on, edges))
    if time.ndim != 1 or time.shape != up_on.shape or time.shape != down_on.shape or len(time) < 2:
        raise MeasureError("time, up and down drives must be three lists of the same length, at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(up_on)) and np.all(np.isfinite(down_on))):
        raise MeasureError("a time or drive value is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise at every point")
    if len(edges) < 1 or np.any(np.diff(edges) <= 0):
        raise MeasureError("the reference edges must be given in rising order")
    ends = [end for on, active_low in ((up_on, True), (down_on, False))
            for _, end in pulses(time, on, level, active_low) if end >= edges[0]]
    if not ends:
        raise MeasureError("no up or down pulse ends after the first reference edge")
    return float(max(end - edges[np.searchsorted(edges, end, side="right") - 1] for end in ends))


def fundamental(time, value, frequency, cycles):
    """Amplitude of the component at `frequency` over the last `cycles` whole periods, linear trend removed."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if frequency <= 0 or cycles < 1:
        raise MeasureError("frequency and cycles must be positive")
    period = 1 / frequency
    if time[-1] - time[0] < cycles * period:
        raise MeasureError(f"the waveform is shorter than {cycles} periods")
    points = 256 * cycles
    grid = time[-1] - cycles * period + np.arange(points) * (cycles * period / points)
    samples = np.interp(grid, time, value)

    # The trend comes from the first and last period's means, which a periodic ripple cannot bias,
    # unlike a least-squares line.
    means = samples.reshape(cycles, 256).mean(axis=1)
    slope = (means[-1] - means[0]) / ((cycles - 1) * period) if cycles > 1 else 0.0
    samples = samples - slope * (grid - grid[0])
    phase = np.exp(-2j * math.pi * frequency * grid)
    return float(2 * abs(np.mean(samples * phase)))


def spur_dbc(kvco, ripple, reference):
    """Narrowband FM sideband of a control ripple of amplitude `ripple` (V) at `reference` (Hz), kvco in Hz/V."""
    if kvco <= 0 or reference <= 0:
        raise MeasureError(f"kvco {kvco:.3g} Hz/V and reference {reference:.3g} Hz must be positive")
    if ripple <= 0:
        raise MeasureError("the ripple amplitude must be positive")
    return 20 * math.log10(kvco * ripple / (2 * reference))


def gain(frequencies, controls):
    """Oscillator gain (Hz/V) from two points; it must rise with the control voltage."""
    (f_low, f_high), (v_low, v_high) = frequencies, controls
    if v_high == v_low:
        raise MeasureError("the two control voltages are the same")
    kvco = (f_high - f_low) / (v_high - v_low)
    if kvco <= 0:
        raise MeasureError(f"the frequency falls as the control voltage rises ({kvco:.3g} Hz/V)")
    return kvco


def edge_times(time, value, level, least):
    """Rising crossings of `level`, at least `least` of them."""
    edges = crossings(time, value, level, "rise")
    if len(edges) < least:
        raise MeasureError(f"{len(edges)} rising edges, {least} needed")
    return edges


def kick_decay_ratio(time, value, kick, window, delay):
    """Largest deviation over `window` from the kick, over the largest one over `window` from `delay` later.

    Deviations count from the mean over the `window` before the kick. Above 1 the ringing decays.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("time and value must be two lists of the same length, at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a time or value is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise at every point")
    if window <= 0 or delay < window:
        raise MeasureError("the window must be positive and the delay at least one window")
    if kick - window < time[0] or kick + delay + window > time[-1]:
        raise MeasureError(f"the waveform does not cover {kick - window:.3g} to {kick + delay + window:.3g} s")

    def samples(start):
        # evenly spaced, because the simulator's steps crowd where the value moves fast
        return np.interp(np.linspace(start, start + window, 1000), time, value)

    level = samples(kick - window).mean()
    first = np.abs(samples(kick) - level).max()
    later = np.abs(samples(kick + delay) - level).max()
    # rounding of the level alone, a part in 1e9, is no movement
    if first <= 1e-9 * max(abs(level), 1.0):
        raise MeasureError("nothing moves after the kick: the kick is missing")
    if later <= 0:
        raise MeasureError("the value is exactly flat after the delay, so the ratio is undefined")
    return float(first / later)


def worst_mismatch(grid, up, down, low, high):
    """The up current's largest departure from the down current, (up - down) over their mean, at the grid points
    from low to high (V): the mismatch and the point where it lies."""
    grid, up, down = (np.asarray(values, float) for values in (grid, up, down))
    if grid.ndim != 1 or grid.shape != up.shape or grid.shape != down.shape:
        raise MeasureError("the grid, up and down currents must be three lists of the same length")
    if not (np.all(np.isfinite(grid)) and np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MeasureError("a grid point or current is not finite")
    inside = (grid >= low - 1e-9) & (grid <= high + 1e-9)
    if not inside.any():
        raise MeasureError(f"no grid point lies from {low} to {high} V")
    if not (np.all(up[inside] > 0) and np.all(down[inside] > 0)):
        raise MeasureError("the pump's currents must be positive")
    mismatch = (up[inside] - down[inside]) / ((up[inside] + down[inside]) / 2)
    worst = int(np.argmax(np.abs(mismatch)))
    return float(mismatch[worst]), float(grid[inside][worst])
