"""Oscillator tuning figures: settled frequency, band overlap, gain peak, code overlap and code look-up."""

import numpy as np

from meas.wave import MeasureError, differential_crossings, frequency


def settled_frequency(time, plus, minus, start, least_swing=0.2, tolerance=0.03, least_edges=8):
    """Frequency of plus - minus after start, once its amplitude has stopped growing.

    The part after start is split in halves. Both halves must swing at least least_swing peak, and their
    peaks must agree within tolerance, or the oscillator was still starting and the run is refused.
    """
    time, plus, minus = (np.asarray(values, float) for values in (time, plus, minus))
    if not (len(time) == len(plus) == len(minus)):
        raise MeasureError("time and waveforms differ in length")
    after = time >= start
    if np.count_nonzero(after) < 4:
        raise MeasureError(f"fewer than four points after {start:.3g} s")
    time, difference = time[after], (plus - minus)[after]
    middle = (time[0] + time[-1]) / 2
    first = np.max(np.abs(difference[time < middle]))
    second = np.max(np.abs(difference[time >= middle]))
    if min(first, second) < least_swing:
        raise MeasureError(f"peak swing {min(first, second):.3g} V is below {least_swing} V: not oscillating")
    if abs(second - first) > tolerance * second:
        raise MeasureError(f"peak swing went from {first:.3g} to {second:.3g} V: not settled")
    edges = differential_crossings(time, plus[after], minus[after], "rise")
    return frequency(edges, least=least_edges)


def band_overlap(lowest, highest):
    """Least overlap of adjacent bands in percent of the band step, and the lower band of that pair.

    lowest[b] and highest[b] are band b's frequencies at the low and high ends of its tuning. The overlap of
    bands b and b+1 is highest[b] - lowest[b+1], and the step is lowest[b+1] - lowest[b].
    """
    lowest, highest = np.asarray(lowest, float), np.asarray(highest, float)
    if len(lowest) != len(highest) or len(lowest) < 2:
        raise MeasureError(f"{len(lowest)} low and {len(highest)} high band ends: need two or more of each, equal")
    if np.any(highest <= lowest):
        raise MeasureError("a band's high end is not above its low end")
    step = np.diff(lowest)
    if np.any(step <= 0):
        raise MeasureError(f"band {int(np.argmin(step))} to the next does not step up in frequency")
    percent = (highest[:-1] - lowest[1:]) / step * 100
    band = int(np.argmin(percent))
    return float(percent[band]), band


def slopes(controls, frequencies):
    """Finite-difference df/dv at the midpoints of a sorted control sweep."""
    controls, frequencies = np.asarray(controls, float), np.asarray(frequencies, float)
    if len(controls) != len(frequencies) or len(controls) < 3:
        raise MeasureError("a gain sweep needs three or more points with a frequency each")
    if np.any(np.diff(controls) <= 0):
        raise MeasureError("control voltages must rise through the sweep")
    return (controls[1:] + controls[:-1]) / 2, np.diff(frequencies) / np.diff(controls)


class PeakOutsideSweep(MeasureError):
    """The sweep read well, but its largest gain lies outside it: a result, not a broken run."""


def peak_gain_control(controls, frequencies):
    """Control voltage of the largest df/dv: the inflection of a cubic fitted to the whole sweep.

    Under a large tank swing the gain curve is broad and flat, so a peak picked from neighbouring points
    follows the last digits of the frequencies. The fit uses every point instead.
    """
    middle, gain = slopes(controls, frequencies)
    controls = np.asarray(controls, float)
    cubic = np.polyfit(controls - controls.mean(), np.asarray(frequencies, float), 3)
    if cubic[0] >= 0:
        raise PeakOutsideSweep("the gain has no maximum inside the sweep (cubic term is not negative)")
    peak = controls.mean() - cubic[1] / (3 * cubic[0])
    if not controls[0] < peak < controls[-1]:
        raise PeakOutsideSweep(f"largest gain at {peak:.3g} V, outside the sweep: widen the sweep")
    return float(peak)


def gain_at(controls, frequencies, at):
    """df/dv at one control voltage from the two sweep points either side of it."""
    controls, frequencies = np.asarray(controls, float), np.asarray(frequencies, float)
    slopes(controls, frequencies)
    above = int(np.searchsorted(controls, at, side="right"))
    if above == 0 or above == len(controls):
        raise MeasureError(f"{at} V is outside the sweep {controls[0]} to {controls[-1]} V")
    below = above - 1 if controls[above - 1] < at else above - 2
    if below < 0:
        raise MeasureError(f"no sweep point below {at} V")
    return float((frequencies[above] - frequencies[below]) / (controls[above] - controls[below]))


def code_overlap(low, high, centre):
    """Least ratio of the tracking sweep to one code step, and the code where it sits.

    low[c] and high[c] are code c's frequencies at the comparator thresholds, centre[c] its frequency at the
    window's centre. Code c's step is centre[c+1] - centre[c], so the last code is judged against the step
    from the one before it.
    """
    low, high, centre = (np.asarray(values, float) for values in (low, high, centre))
    if not (len(low) == len(high) == len(centre)) or len(low) < 2:
        raise MeasureError("code overlap needs two or more codes, each with low, high and centre frequencies")
    step = np.diff(centre)
    if np.any(step <= 0):
        raise MeasureError(f"code {int(np.argmin(step))} to the next does not step up in frequency")
    step = np.append(step, step[-1])
    ratio = (high - low) / step
    code = int(np.argmin(ratio))
    return float(ratio[code]), code


def nearest_code(table, target):
    """The (band, segments) key of table whose frequency is nearest target; a tie goes to the lower key."""
    if not table:
        raise MeasureError("no codes to choose from")
    return min(sorted(table), key=lambda key: abs(table[key] - target))
