"""Phase step timing, phase error, settling and supply power of the closed loop."""

import numpy as np

from meas.wave import MeasureError, phase_offsets


def check_step(first_offset, step, tolerance):
    """The first offset after the release must be the phase step that the bench set, within tolerance.

    A later feedback edge gives a positive offset; a step of the wrong sign or size means that the reference
    was moved onto the wrong feedback edge.
    """
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    if not abs(first_offset - step) <= tolerance:
        raise MeasureError(f"the first offset after the release is {first_offset * 1e12:.2f} ps, "
                           f"not the {step * 1e12:.2f} ps step within {tolerance * 1e12:.0f} ps")


def step_offsets(reference_edges, feedback_edges, release):
    """Times and offsets (feedback minus reference) of every reference edge after the release."""
    reference = np.asarray(reference_edges, float)
    reference = reference[reference > release]
    if len(reference) < 2:
        raise MeasureError(f"{len(reference)} reference edges after the release")
    return reference, phase_offsets(reference, feedback_edges)


def phase_error(offsets, cycles=10):
    """Largest magnitude among the last cycles offsets."""
    offsets = np.asarray(offsets, float)
    if len(offsets) < cycles:
        raise MeasureError(f"{len(offsets)} offsets, {cycles} needed")
    return float(np.max(np.abs(offsets[-cycles:])))


def static_offset(offsets, cycles=10):
    """Mean of the last cycles offsets, where the settled loop sits."""
    offsets = np.asarray(offsets, float)
    if len(offsets) < cycles or cycles < 1:
        raise MeasureError(f"{len(offsets)} offsets, {cycles} needed")
    if not np.all(np.isfinite(offsets[-cycles:])):
        raise MeasureError("an offset over the hold is not finite")
    return float(np.mean(offsets[-cycles:]))


def settling_time(times, offsets, band):
    """Time of the first edge from which every later offset stays within band, or None."""
    times, offsets = np.asarray(times, float), np.asarray(offsets, float)
    if len(times) != len(offsets) or len(times) == 0:
        raise MeasureError("settling needs as many edge times as offsets, and at least one")
    outside = np.nonzero(np.abs(offsets) > band)[0]
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(offsets) - 1:
        return None
    return float(times[outside[-1] + 1])


def time_average(time, values, start, stop):
    """Mean of a waveform over start to stop, weighted by time, so that a run's short steps around its edges do
    not weigh more than its long ones."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("a time average needs two or more samples, each with its time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) < 0):
        raise MeasureError("the samples are not finite or their times do not rise")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.4g} to {stop * 1e9:.4g} ns lies outside the run")
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(span, time, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(span)) / (stop - start))


def average_power(time, supply_current, vdd, start, stop):
    """Mean power drawn from a supply source over start to stop, from its branch current.

    A source that delivers power carries a negative branch current in ngspice.
    """
    return -vdd * time_average(time, supply_current, start, stop)


def tuning_fit(controls, frequencies, centre):
    """Frequency against control voltage as f0 + k1 (v - centre) + k2 (v - centre)^2, from three or more points.

    The frequency must rise with the control voltage at the centre.
    """
    controls, frequencies = np.asarray(controls, float), np.asarray(frequencies, float)
    if len(controls) != len(frequencies) or len(controls) < 3:
        raise MeasureError("a tuning fit needs three or more control voltages, each with its frequency")
    if len(set(controls.tolist())) < 3:
        raise MeasureError("a tuning fit needs three different control voltages")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise MeasureError("a frequency is not a positive number")
    k2, k1, f0 = np.polyfit(controls - centre, frequencies, 2)
    if k1 <= 0:
        raise MeasureError(f"the frequency falls as the control voltage rises ({k1:.3g} Hz/V at {centre} V)")
    return float(f0), float(k1), float(k2)


def cycle_counts(oscillator_edges, feedback_edges):
    """Oscillator edges from each feedback edge up to the next, for every pair of feedback edges."""
    oscillator, feedback = np.asarray(oscillator_edges, float), np.asarray(feedback_edges, float)
    if len(feedback) < 2:
        raise MeasureError(f"{len(feedback)} feedback edges, two or more needed")
    if len(oscillator) == 0 or oscillator[0] > feedback[0] or oscillator[-1] < feedback[-1]:
        raise MeasureError("the oscillator edges do not span the feedback edges")
    return [int(np.count_nonzero((oscillator >= start) & (oscillator < stop)))
            for start, stop in zip(feedback[:-1], feedback[1:])]


def correction_slope(offsets, steps, least_spread):
    """Slope of the filter's step per cycle against the offset (feedback minus reference) of that cycle.

    A later feedback edge must bring a rising step, as the pump then pushes the oscillator faster. Offsets that
    spread less than least_spread leave the sign undecided, which is a failure, not a pass.
    """
    offsets, steps = np.asarray(offsets, float), np.asarray(steps, float)
    if len(offsets) != len(steps) or len(offsets) < 3:
        raise MeasureError("the correction needs three or more cycles, each with its offset and step")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(steps))):
        raise MeasureError("an offset or step is not finite")
    if np.ptp(offsets) < least_spread:
        raise MeasureError(f"the offsets spread {np.ptp(offsets) * 1e12:.3g} ps, under {least_spread * 1e12:.3g} ps, "
                           "so the correction's sign is undecided")
    slope = float(np.polyfit(offsets, steps, 1)[0])
    if slope <= 0:
        raise MeasureError(f"the filter steps fall as the feedback edge comes later ({slope:.3g} V/s): wrong sign")
    return slope


def trajectory_gap(times, offsets, model_times, model_offsets, step):
    """Largest gap between a phase-error trajectory and the model's after the same step, in percent of the step.

    Times are reference edges after the release; the model's offsets are interpolated at the run's edges, so the
    model's edges must span them.
    """
    times, offsets = np.asarray(times, float), np.asarray(offsets, float)
    model_times, model_offsets = np.asarray(model_times, float), np.asarray(model_offsets, float)
    if len(times) != len(offsets) or len(model_times) != len(model_offsets) or len(times) < 2 or len(model_times) < 2:
        raise MeasureError("each trajectory needs two or more edge times, each with its offset")
    if not all(np.all(np.isfinite(values)) for values in (times, offsets, model_times, model_offsets)):
        raise MeasureError("a time or offset is not finite")
    if not step > 0:
        raise MeasureError("the step must be positive")
    if np.any(np.diff(model_times) <= 0):
        raise MeasureError("the model's edge times do not rise")
    slack = 0.5 * np.min(np.diff(model_times))
    if times[0] < model_times[0] - slack or times[-1] > model_times[-1] + slack:
        raise MeasureError(f"the model's edges ({model_times[0] * 1e9:.3g} to {model_times[-1] * 1e9:.3g} ns) do not "
                           f"span the run's ({times[0] * 1e9:.3g} to {times[-1] * 1e9:.3g} ns)")
    gap = np.abs(offsets - np.interp(times, model_times, model_offsets))
    return float(100 * np.max(gap) / step)
