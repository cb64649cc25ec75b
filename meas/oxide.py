"""Largest voltage across the thin oxide of the MOS devices in a hierarchy, from saved node voltages."""

import re
from dataclasses import dataclass

import numpy as np

from meas.wave import MeasureError

THIN_OXIDE = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
GROUND = "0"
PAIRS = ("gs", "gd", "ds", "gb")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str


def subcircuits(text):
    """Ports and element lines of every .subckt in a netlist, by lower-case name."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    current = None
    for number, line in enumerate(joined.split("\n"), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"line {number}: .subckt {words[1:2]} inside .subckt {current}")
            if len(words) < 2:
                raise MeasureError(f"line {number}: .subckt with no name")
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(f"line {number}: .ends with no .subckt")
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current][1].append(words)
    if current is not None:
        raise MeasureError(f".subckt {current} has no .ends")
    return found


def instance(words):
    """Name, nets and subcircuit of an X line: the subcircuit is the last word before the parameters."""
    plain = [word.lower() for word in words if "=" not in word]
    if len(plain) < 3:
        raise MeasureError(f"'{' '.join(words)[:60]}' is not an instance with nets and a subcircuit")
    return plain[0], plain[1:-1], plain[-1]


def devices(library, cell, nets, path):
    """Every thin-oxide MOS device below cell, with its nets named as ngspice names them from the top.

    nets are the top-level nets on cell's ports, in order, and path is the instance's name (xvco for a top
    line Xvco ...). Nets inside a subcircuit become path.net.
    """
    cell = cell.lower()
    if cell not in library:
        raise MeasureError(f"no subcircuit {cell}")
    ports, lines = library[cell]
    if len(ports) != len(nets):
        raise MeasureError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {cell}")
    names = dict(zip(ports, nets))

    def outer(net):
        return GROUND if net == GROUND else names.get(net, f"{path}.{net}")

    found = []
    for words in lines:
        if not words[0].lower().startswith("x"):
            continue
        name, inner, model = instance(words)
        if model in THIN_OXIDE:
            if len(inner) != 4:
                raise MeasureError(f"{path}.{name}: a MOS device needs four nets, has {len(inner)}")
            found.append(Device(f"{path}.{name}", THIN_OXIDE[model], *map(outer, inner)))
        elif model in library:
            found += devices(library, model, [outer(net) for net in inner], f"{path}.{name}")
    return found


def nodes(found):
    """The node voltages that worst_oxide reads, as ngspice vector names."""
    return sorted({f"v({net})" for device in found for net in (device.drain, device.gate, device.source, device.body)
                   if net != GROUND})


def peaks(found, waves, threshold=0.3):
    """Largest voltage of each terminal pair over every device and time point: {pair: (volts, device name)}.

    Gate to drain, gate to source and drain to source always count. Gate to body counts only at the points where
    no channel forms at either end (gate less than threshold above both for NMOS, below both for PMOS), because an
    inverted channel shields the oxide from the body.
    """
    if not found:
        raise MeasureError("no devices to check")
    if "time" not in waves:
        raise MeasureError("the waveforms have no time column")
    length = len(waves["time"])

    def voltage(net):
        if net == GROUND:
            return np.zeros(length)
        key = f"v({net})"
        if key not in waves:
            raise MeasureError(f"node {net} was not saved")
        return np.asarray(waves[key], float)

    best = {pair: (-1.0, "") for pair in PAIRS}
    for device in found:
        drain, gate, source, body = map(voltage, (device.drain, device.gate, device.source, device.body))
        sign = 1 if device.kind == "n" else -1
        channel = np.maximum(sign * (gate - source), sign * (gate - drain)) > threshold
        pairs = {"gs": np.abs(gate - source), "gd": np.abs(gate - drain), "ds": np.abs(drain - source),
                 "gb": np.where(channel, 0.0, np.abs(gate - body))}
        for pair, values in pairs.items():
            peak = float(np.max(values))
            if peak > best[pair][0]:
                best[pair] = (peak, device.name)
    return best


def worst_oxide(found, waves, threshold=0.3):
    """Largest terminal-pair voltage over every device and time point: (volts, device name, pair), with the
    pairs counted as in peaks."""
    best = peaks(found, waves, threshold)
    pair = max(PAIRS, key=lambda name: best[name][0])
    return best[pair][0], best[pair][1], pair


def least_margin(time, drain_source, saturation, start):
    """A device's least margin over saturation (V): its |Vds| less its saturation voltage, at the time points from
    start on. Both are positive as PSP gives them for either polarity."""
    time, drain_source, saturation = (np.asarray(values, float) for values in (time, drain_source, saturation))
    if not time.shape == drain_source.shape == saturation.shape:
        raise MeasureError("time, Vds and the saturation voltage must have one length")
    after = time >= start
    if not np.any(after):
        raise MeasureError(f"no time points from {start:.3g} s on")
    margin = drain_source[after] - saturation[after]
    if not np.all(np.isfinite(margin)):
        raise MeasureError("a Vds or saturation voltage is not finite")
    return float(np.min(margin))


def worst_over(stresses):
    """Over several runs, each {case: (peaks as from peaks(), least margin)}: the largest voltage of each pair with
    its device and case, {pair: (volts, device, case)}, and the least margin with its case."""
    if not stresses:
        raise MeasureError("no runs to compare")
    worst, least = {}, None
    for case, (found, margin) in stresses.items():
        for pair in PAIRS:
            if pair not in found:
                raise MeasureError(f"case {case} has no {pair} peak")
            volts, device = found[pair]
            if pair not in worst or volts > worst[pair][0]:
                worst[pair] = (volts, device, case)
        if least is None or margin < least[0]:
            least = (margin, case)
    return worst, least
