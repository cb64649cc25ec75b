"""Deterministic jitter from supply ripple: output edges of one run with ripple, less their slow drift."""

import numpy as np

from meas.wave import MeasureError

# time constants tried for the settling term, 1 to 200 ns
SETTLING = np.geomspace(1e-9, 200e-9, 48)


def _edges(edges):
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or len(edges) < 2:
        raise MeasureError(f"{edges.size} edges, at least 2 needed")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("an edge time is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not increase")
    return edges


def edge_errors(edges, start):
    """Edges from start on, and each one's time less that of a uniform clock through the first and last.

    An interval off the median by more than a quarter period is an error, because an edge is then missing or
    extra and the count no longer follows the clock.
    """
    edges = _edges(edges)
    chosen = edges[edges >= start]
    if len(chosen) < 3:
        raise MeasureError(f"{len(chosen)} edges after {start * 1e9:.4g} ns, at least 3 needed")
    intervals = np.diff(chosen)
    period = np.median(intervals)
    odd = np.abs(intervals - period) > period / 4
    if np.any(odd):
        raise MeasureError(f"the edge at {chosen[1:][odd][0] * 1e9:.4f} ns is {intervals[odd][0] * 1e12:.1f} ps "
                           f"after the one before, against a {period * 1e12:.1f} ps period")
    count = np.arange(len(chosen))
    return chosen, chosen - chosen[0] - count * (chosen[-1] - chosen[0]) / (len(chosen) - 1)


def ripple_jitter(edges, ripple_hz, start, least_periods=2, harmonics=2):
    """Peak-to-peak of the edge errors less their drift, and the mean frequency over the window.

    The drift is a quadratic for the bias filters' slow settling plus one exponential for the faster settling
    that fallback mode shows over its first 20 ns. The exponential's time constant is picked from SETTLING by
    the least residual. The drift is fitted together with the ripple's first harmonics, so that it takes up none
    of the ripple's own swing, and only the drift is taken off.
    """
    if not ripple_hz > 0:
        raise MeasureError(f"ripple frequency {ripple_hz} Hz must be positive")
    times, errors = edge_errors(edges, start)
    span = times[-1] - times[0]
    if span * ripple_hz < least_periods:
        raise MeasureError(f"{span * 1e9:.4g} ns of edges hold {span * ripple_hz:.2f} ripple periods, "
                           f"{least_periods} needed")

    centred = times - times.mean()
    scaled = 2 * centred / span
    drift = [np.ones_like(scaled), scaled, scaled ** 2]
    ripple = []
    for harmonic in range(1, harmonics + 1):
        angle = 2 * np.pi * harmonic * ripple_hz * centred
        ripple += [np.cos(angle), np.sin(angle)]

    best = None
    for settling in SETTLING:
        columns = np.column_stack(drift + [np.exp(-(times - times[0]) / settling)] + ripple)
        solution, *_ = np.linalg.lstsq(columns, errors, rcond=None)
        squares = np.sum((errors - columns @ solution) ** 2)
        if best is None or squares < best[0]:
            best = squares, errors - columns[:, :4] @ solution[:4]
    residual = best[1]
    return float(residual.max() - residual.min()), float((len(times) - 1) / span)


def pushing(jitter_pp, ripple_hz, carrier_hz, ripple_pp):
    """Supply pushing in Hz/V from a sinusoidal ripple's peak-to-peak edge shift.

    A frequency deviation df at the ripple's frequency fm moves the edges by df / (pi fm f0) peak to peak, so
    df = jitter_pp pi fm f0, taken over the ripple's amplitude, half its peak-to-peak.
    """
    values = {"jitter": jitter_pp, "ripple frequency": ripple_hz, "carrier": carrier_hz, "ripple": ripple_pp}
    for name, value in values.items():
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"{name} {value} must be positive")
    return jitter_pp * np.pi * ripple_hz * carrier_hz / (ripple_pp / 2)
