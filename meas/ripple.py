"""Deterministic jitter from supply ripple: output edges of a run with ripple against the same run without."""

import numpy as np

from meas.wave import MeasureError


def _edges(edges, name):
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or len(edges) < 2:
        raise MeasureError(f"{name} run: {edges.size} edges, at least 2 needed")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} run: an edge time is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} run: edge times do not increase")
    return edges


def edge_shifts(clean, rippled, start):
    """Clean-run edges from start on, and how far the nearest edge of the rippled run lies from each.

    A clean edge with no rippled edge within a quarter period is an error, because the two runs then no longer
    pair edge for edge.
    """
    clean, rippled = _edges(clean, "clean"), _edges(rippled, "rippled")
    chosen = clean[clean >= start]
    if len(chosen) < 3:
        raise MeasureError(f"{len(chosen)} clean edges after {start * 1e9:.4g} ns, at least 3 needed")
    period = np.median(np.diff(chosen))
    index = np.searchsorted(rippled, chosen)
    before = rippled[np.clip(index - 1, 0, len(rippled) - 1)]
    after = rippled[np.clip(index, 0, len(rippled) - 1)]
    nearest = np.where(np.abs(before - chosen) <= np.abs(after - chosen), before, after)
    shifts = nearest - chosen
    lost = np.abs(shifts) > period / 4
    if np.any(lost):
        raise MeasureError(f"the clean edge at {chosen[lost][0] * 1e9:.4f} ns has no rippled edge within a quarter period")
    return chosen, shifts


def ripple_jitter(clean, rippled, ripple_hz, start, least_periods=4, harmonics=2):
    """Peak-to-peak of the edge shifts less a straight line, and the line's slope (rippled time gained a second).

    The line stands for the mean frequency offset. It is fitted together with the ripple's first harmonics,
    because a line fitted alone to four ripple periods takes up part of the ripple's own swing and reads 6 to 12 %
    high, depending on the ripple's phase. Only the line is taken off.
    """
    if not ripple_hz > 0:
        raise MeasureError(f"ripple frequency {ripple_hz} Hz must be positive")
    times, shifts = edge_shifts(clean, rippled, start)
    span = times[-1] - times[0]
    if span * ripple_hz < least_periods:
        raise MeasureError(f"{span * 1e9:.4g} ns of edges hold {span * ripple_hz:.2f} ripple periods, "
                           f"{least_periods} needed")

    centred = times - times.mean()
    columns = [np.ones_like(centred), centred]
    for harmonic in range(1, harmonics + 1):
        angle = 2 * np.pi * harmonic * ripple_hz * centred
        columns += [np.cos(angle), np.sin(angle)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), shifts, rcond=None)
    residual = shifts - solution[0] - solution[1] * centred
    return float(residual.max() - residual.min()), float(solution[1])
