"""Reading ngspice wrdata files, and edge, period and phase measurements on them."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform is missing, garbled or too short for the measurement asked of it."""


def read_wrdata(path, first="time"):
    """Columns of a file written with wr_singlescale and wr_vecnames set, by lower-case vector name. The first
    column must be named first (time, or the swept variable of a DC or AC run), and time must not run backwards."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    if len(names) < 2 or names[0] != first:
        raise MeasureError(f"{path}: first line is not a header starting with {first}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a column name repeats")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if first == "time" and np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level going up (rise) or down (fall), linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def differential_crossings(time, plus, minus, edge="rise"):
    """Zero crossings of plus - minus."""
    return crossings(time, np.asarray(plus) - np.asarray(minus), 0.0, edge)


def frequency(edges, least=3):
    """Mean frequency of a list of same-direction edge times, from the first to the last."""
    edges = np.asarray(edges, float)
    if len(edges) < least:
        raise MeasureError(f"{len(edges)} edges, {least} needed for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_offsets(reference, feedback):
    """For each reference edge, the nearest feedback edge's time minus the reference edge's time.

    A positive offset means the feedback edge lags. Reference edges with no feedback edge within half
    the reference period either side are an error, as the loop is then not locked edge for edge.
    """
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if len(reference) < 2 or len(feedback) < 1:
        raise MeasureError(f"{len(reference)} reference and {len(feedback)} feedback edges are too few")
    half = np.median(np.diff(reference)) / 2
    index = np.clip(np.searchsorted(feedback, reference), 1, len(feedback) - 1) if len(feedback) > 1 else np.zeros(len(reference), int)
    before, after = feedback[index - 1] if len(feedback) > 1 else feedback[index], feedback[index]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    offsets = nearest - reference
    if np.any(np.abs(offsets) > half):
        raise MeasureError(f"a reference edge has no feedback edge within {half * 1e9:.3g} ns")
    return offsets


def worst(values, key=abs):
    """The value of largest key, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst of")
    return max(values, key=key)
