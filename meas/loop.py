"""Phase step timing, phase error, settling and supply power of the closed loop."""

import numpy as np

from meas.wave import MeasureError, phase_offsets


def release_plan(feedback_edges, earliest, period, lead):
    """The feedback edge that the first reference edge after the release is to lead, and the release time.

    The release comes half a reference period before that reference edge, so that no other reference
    edge falls between the release and the step.
    """
    edges = np.asarray(feedback_edges, float)
    if period <= 0 or lead <= 0 or lead >= period / 2:
        raise MeasureError(f"a lead of {lead * 1e12:.3g} ps in a period of {period * 1e9:.3g} ns makes no step")
    later = edges[edges >= earliest + period / 2 + lead]
    if len(later) == 0:
        raise MeasureError(f"no feedback edge after {(earliest + period / 2 + lead) * 1e9:.4g} ns in the start-up run")
    target = later[0]
    return target, target - lead - period / 2


def reference_delay(source_delay, detector_edges, target, period):
    """Source delay, within one period, that moves the detector's reference edges onto target.

    detector_edges are the reference edges at the detector from a run with source_delay; the receiver's
    own delay is kept, as only the source moves.
    """
    edges = np.asarray(detector_edges, float)
    if len(edges) == 0:
        raise MeasureError("no reference edge at the detector in the start-up run")
    if period <= 0:
        raise MeasureError("the reference period must be positive")
    return (source_delay + target - edges[-1]) % period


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


def average_power(time, supply_current, vdd, start, stop):
    """Mean power drawn from a supply source over start to stop, from its branch current.

    A source that delivers power carries a negative branch current in ngspice.
    """
    time, current = np.asarray(time, float), np.asarray(supply_current, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"power window {start * 1e9:.4g} to {stop * 1e9:.4g} ns lies outside the run")
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    power = -vdd * np.interp(span, time, current)
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(span)) / (stop - start))
