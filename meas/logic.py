"""Checks of the logic bench on one run's waveforms and log, and the count of the Icarus reset test."""

import re

import numpy as np

from meas.wave import MeasureError, read_wrdata

CODES = ("band", "seg", "icp", "rdata")
BITS = ("rst", "we", "lock", "out_of_range", "cal_fail", "fallback", "slew", "startup", "preset", "pfd_en",
        "restart", "vc_hi", "vc_lo")
ANALOG = ("vctrl", "detune", "frequency")
THERMOMETER = {(1 << count) - 1: count for count in range(8)}
# ngspice's progress lines end in a carriage return, so a trace line can start anywhere in a line of the log
WINDOW = re.compile(r"pll_ctrl (window|timeout)\b([^\n]*)")
RESET_SAMPLE = re.compile(r"^reset_sample\b(.*)$", re.M)
# A window of 64 reference cycles is 32 clk_ctl cycles (341 ns), one of 256 is 1365 ns.
SHORT_OPEN_NS = (300.0, 380.0)
LONG_OPEN_NS = (1300.0, 1430.0)


class Run:
    """One case run: sampled waveforms by name, the count windows that the RTL traced, and the log's measures."""

    def __init__(self, columns, windows, timeouts, measures):
        self.columns = columns
        self.time = columns["time"]
        self.windows = windows
        self.timeouts = timeouts
        self.measures = measures

    def bit(self, name):
        column = self.columns.get(f"{name}_bit")
        if column is None:
            raise MeasureError(f"no bit named {name!r} in the run")
        return column > 0.5

    def code(self, name):
        if name == "segments":
            return segment_count(self.code("seg"))
        column = self.columns.get(name)
        if column is None:
            raise MeasureError(f"no code named {name!r} in the run")
        return settle_codes(column)

    def analog(self, name):
        column = self.columns.get(name)
        if column is None:
            raise MeasureError(f"no analog value named {name!r} in the run")
        return column

    def index(self, at_us):
        """The sample at or just after a time, which must lie inside the run."""
        at = at_us * 1e-6
        if at < self.time[0] or at > self.time[-1]:
            raise MeasureError(f"{at_us} us is outside the run ({self.time[0] * 1e6:.3g} to {self.time[-1] * 1e6:.3g} us)")
        return min(int(np.searchsorted(self.time, at)), len(self.time) - 1)

    def span(self, from_us, to_us):
        if to_us <= from_us:
            raise MeasureError(f"interval {from_us} to {to_us} us is empty")
        return slice(self.index(from_us), self.index(to_us) + 1)

    def signal(self, name):
        """A bit, a code or an analog value by name."""
        if name in BITS:
            return self.bit(name).astype(int)
        if name in CODES or name == "segments":
            return self.code(name)
        if name in ANALOG:
            return self.analog(name)
        raise MeasureError(f"unknown signal {name!r}")


def settle_codes(values):
    """Integer codes from a sampled code. A sample that is not an integer, or that differs from both of its
    neighbours, lies on a transition that the sampling interpolated, and takes the next sample's value."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise MeasureError("no samples of a code")
    rounded = np.rint(values)
    fractional = np.abs(values - rounded) > 0.01
    lone = np.zeros(values.size, bool)
    if values.size > 2:
        lone[1:-1] = (rounded[1:-1] != rounded[:-2]) & (rounded[1:-1] != rounded[2:])
    bad = fractional | lone
    codes = rounded.copy()
    for index in np.nonzero(bad)[0][::-1]:
        if index + 1 < codes.size:
            codes[index] = codes[index + 1]
    if bad[-1] and fractional[-1]:
        raise MeasureError("a code's last sample lies on a transition")
    return codes.astype(int)


def segment_count(lines):
    """The segment count of each sample of the seven segment lines (seg0 the least significant bit). A line
    pattern that is not a thermometer code is an error."""
    counts = np.empty(len(lines), int)
    for index, value in enumerate(lines):
        if int(value) not in THERMOMETER:
            raise MeasureError(f"segment lines {int(value):07b} are not a thermometer code")
        counts[index] = THERMOMETER[int(value)]
    return counts


def rises(time, values, edge="rise"):
    """Times of the 0-to-1 (rise) or 1-to-0 (fall) steps of a sampled bit or code: the first sample of the
    new value."""
    values = np.asarray(values)
    if edge == "rise":
        steps = np.nonzero(values[1:] > values[:-1])[0] + 1
    elif edge == "fall":
        steps = np.nonzero(values[1:] < values[:-1])[0] + 1
    elif edge == "change":
        steps = np.nonzero(values[1:] != values[:-1])[0] + 1
    else:
        raise MeasureError(f"edge is rise, fall or change, not {edge!r}")
    return np.asarray(time)[steps]


def parse_trace(text):
    """Count windows and time-outs that the RTL printed: (end in s, gate open in ns, count) and (end in s, gate
    open in ns). The RTL prints times in ns. A line that starts like one and does not parse is an error."""
    windows, timeouts = [], []
    for kind, rest in WINDOW.findall(text):
        words = rest.split()
        try:
            if kind == "window" and len(words) == 3:
                windows.append((float(words[0]) * 1e-9, float(words[1]), int(words[2])))
                continue
            if kind == "timeout" and len(words) == 2:
                timeouts.append((float(words[0]) * 1e-9, float(words[1])))
                continue
        except ValueError:
            pass
        raise MeasureError(f"garbled trace line 'pll_ctrl {kind}{rest}'")
    return windows, timeouts


def measures(text):
    """Values that the deck printed as NAME = NUMBER, by name."""
    return {name.lower(): float(value)
            for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", text)}


def load(wave_path, log_text):
    return Run(read_wrdata(wave_path), *parse_trace(log_text), measures(log_text))


def _field(check, name):
    if name not in check:
        raise MeasureError(f"check {check.get('kind')!r} has no {name}")
    return check[name]


def _bounds(check, values, what):
    """Whether every value lies within the check's value, or its min and max; and the words for the verdict."""
    values = np.atleast_1d(values)
    if "one_of" in check:
        allowed = set(check["one_of"])
        if values.size == 0:
            return False, f"{what}: nothing to compare"
        bad = [value for value in values if value not in allowed]
        words = f"{what} = {', '.join(f'{value:.4g}' for value in values[:12])}"
        return not bad, words + ("" if not bad else f" (not one of {sorted(allowed)})")
    if "value" in check:
        low = high = check["value"]
    elif "min" in check or "max" in check:
        low, high = check.get("min", -np.inf), check.get("max", np.inf)
    else:
        raise MeasureError(f"check {check.get('kind')!r} on {what} has no value, one_of, min or max")
    if values.size == 0:
        return False, f"{what}: nothing to compare"
    bad = values[(values < low) | (values > high)]
    shown = values if values.size <= 6 else np.concatenate([values[:3], values[-3:]])
    words = f"{what} = {', '.join(f'{value:.4g}' for value in shown)}{' ...' if values.size > 6 else ''}"
    return bad.size == 0, words + ("" if bad.size == 0 else f" (outside {low} to {high})")


def evaluate(check, run):
    """Apply one check of a case file to a run. Returns (passed, description)."""
    kind = _field(check, "kind")

    if kind == "level":
        name, at = _field(check, "signal"), _field(check, "at_us")
        return _bounds(check, run.signal(name)[run.index(at)], f"{name} at {at} us")

    if kind == "steady":
        name, start, stop = _field(check, "signal"), _field(check, "from_us"), _field(check, "to_us")
        return _bounds(check, np.unique(run.signal(name)[run.span(start, stop)]), f"{name} from {start} to {stop} us")

    if kind == "edge":
        name, edge = _field(check, "signal"), check.get("edge", "rise")
        after, before = _field(check, "after_us"), _field(check, "before_us")
        part = run.span(after, before)
        times = rises(run.time[part], run.signal(name)[part], edge)
        if times.size == 0:
            return False, f"no {edge} of {name} between {after} and {before} us"
        return True, f"first {edge} of {name} after {after} us at {times[0] * 1e6:.4g} us"

    if kind == "edges":
        name, edge = _field(check, "signal"), check.get("edge", "rise")
        start, stop = _field(check, "from_us"), _field(check, "to_us")
        part = run.span(start, stop)
        count = rises(run.time[part], run.signal(name)[part], edge).size
        return _bounds(check, count, f"{edge}s of {name} from {start} to {stop} us")

    if kind == "value":
        name, at = _field(check, "signal"), _field(check, "at_us")
        return _bounds(check, run.signal(name)[run.index(at)], f"{name} at {at} us")

    if kind == "windows":
        start, stop = _field(check, "from_us"), _field(check, "to_us")
        length = check.get("length", "short")
        if length not in ("short", "long"):
            raise MeasureError(f"window length is short or long, not {length!r}")
        low, high = SHORT_OPEN_NS if length == "short" else LONG_OPEN_NS
        counts = [count for end, open_ns, count in run.windows
                  if start * 1e-6 <= end <= stop * 1e-6 and low <= open_ns <= high]
        what = f"{length} window counts from {start} to {stop} us"
        least, most = check.get("at_least", 1), check.get("at_most", np.inf)
        if not least <= len(counts) <= most:
            return False, f"{what}: {len(counts)} windows, {least} to {most} needed"
        if not counts:
            return True, f"{what}: no windows"
        if not any(key in check for key in ("value", "one_of", "min", "max")):
            return True, f"{what}: {len(counts)} windows"
        passed, words = _bounds(check, np.array(counts, float), what)
        if "differs_from" in check:
            others = sum(count != check["differs_from"] for count in counts)
            words += f"; {others} of {len(counts)} differ from {check['differs_from']}"
            passed = passed and others > 0
        return passed, words

    if kind == "timeouts":
        start, stop = _field(check, "from_us"), _field(check, "to_us")
        count = sum(start * 1e-6 <= end <= stop * 1e-6 for end, _ in run.timeouts)
        return _bounds(check, count, f"count time-outs from {start} to {stop} us")

    if kind == "measure":
        name = _field(check, "name")
        if name not in run.measures:
            raise MeasureError(f"the run printed no {name}")
        return _bounds(check, run.measures[name], name)

    raise MeasureError(f"unknown check kind {kind!r}")


def reset_unknowns(text, bits):
    """Output bits that read x or z in the reset test's samples. Each sample line carries one word of 0, 1, x
    and z of exactly the given width, and a test that printed no sample, or a sample of another width, fails."""
    samples = RESET_SAMPLE.findall(text)
    if not samples:
        raise MeasureError("the reset test printed no sample")
    unknown = 0
    for sample in samples:
        words = sample.split()
        if not words or not re.fullmatch(r"[01xzXZ]+", words[-1]) or len(words[-1]) != bits:
            raise MeasureError(f"garbled reset sample '{sample.strip()}'")
        unknown += sum(character in "xzXZ" for character in words[-1])
    return unknown, len(samples)
