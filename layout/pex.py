"""The bank's netlist for simulation, made from Magic's extraction (signoff extract).

Magic writes every MOS finger as a device of its own, which the kit's model does not describe: a finger alone gets
the charge length and fringe of a one-finger device. We join the fingers of each drawn device into one with its ng,
and identical parallel devices into one with m. Coupling capacitors under 1 fF (LUMP) go to ground at both ends, so
every net keeps its total capacitance while the matrix loses most of its non-zeros; a coupling that touches a net
carrying the tank's swing is kept whatever its size: outp and outn, and the plates and gates of every band bit and
segment (bp, bn, gp and gn with their index), which swing with the tank through their capacitors.

Resistor pieces in series stay apart. The kit's rppd puts half its body capacitance at each end, so one 80 um
resistor on a band capacitor's plate hides most of its loss at 6 GHz, which the pieces show as a ladder.

    python3 layout/pex.py MAGIC_NETLIST OUTPUT [--lump FARADS]
"""

import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

# Nets that carry the tank swing: a coupling to one of them moves charge at 6 GHz and is never lumped
TANK = re.compile(r"outp|outn|[bg][pn]\d*")
GROUND = "vss"
LUMP = 1e-15
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
# A finger's diffusion at the device's end is 0.34 um long (z1), a shared one 0.38 um with half on each finger
END_LENGTH = 0.27e-6
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(Exception):
    """The extraction cannot be read, or holds something this script does not know how to join."""


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def spice(value, unit=""):
    return f"{value / {'u': 1e-6, 'p': 1e-12, '': 1.0}[unit]:.6g}{unit}"


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    values: dict = field(default_factory=dict)
    flags: list = field(default_factory=list)


@dataclass
class Netlist:
    header: str
    ports: list
    devices: list
    capacitors: dict  # frozenset of two nets: farads


def read(text):
    """The subcircuit of a flat extraction: its devices, and its capacitors summed by pair of nets."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    header = next((line for line in lines if line.lower().startswith(".subckt")), None)
    if header is None or not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .subckt ... .ends")
    ports = header.split()[2:]
    devices, capacitors = [], defaultdict(float)
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if words[0].lower() in (".subckt", ".ends"):
            continue
        if kind == "C" and len(words) == 4:
            a, b = words[1:3]
            if a != b:
                capacitors[frozenset((a, b))] += number(words[3])
        elif kind == "R" and words[0].lower().startswith("rfloat"):
            continue  # a DC path for a floating piece, which is dropped below with its capacitors
        elif kind == "X":
            positional = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(positional) < 2:
                raise NetlistError(f"unread line: {line}")
            devices.append(Device(words[0], positional[:-1], positional[-1], values))
        else:
            raise NetlistError(f"unread line: {line}")
    return Netlist(header, ports, devices, dict(capacitors))


def join_fingers(devices):
    """Fingers on the same nets with the same size and gate become one device, m of them where the fingers hold
    two ends of diffusion for each drawn device. Areas and perimeters are summed on each net."""
    groups, others = defaultdict(list), []
    for device in devices:
        if device.model in MOS:
            if len(device.nodes) != 4:
                raise NetlistError(f"{device.name} has {len(device.nodes)} terminals, not 4")
            drain, gate, source, body = device.nodes
            key = (device.model, gate, body, frozenset((drain, source)), device.values.get("l"),
                   device.values.get("w"), device.values.get("rfmode"), device.values.get("pre_layout"))
            groups[key].append(device)
        else:
            others.append(device)
    joined = []
    for (model, gate, body, pair, *_), fingers in groups.items():
        first = fingers[0]
        width = number(first.values["w"])
        areas, perimeters, ends = defaultdict(float), defaultdict(float), 0
        for finger in fingers:
            for net, area, perimeter in ((finger.nodes[0], "ad", "pd"), (finger.nodes[2], "as", "ps")):
                value = number(finger.values.get(area, "0"))
                areas[net] += value
                perimeters[net] += number(finger.values.get(perimeter, "0"))
                ends += value >= END_LENGTH * width
        count = len(fingers)
        # Magic gives the whole diffusion of a net to one finger when drain and source are that net
        devices_drawn = ends // 2 if len(pair) == 2 and ends >= 2 and count % (ends // 2) == 0 else 1
        drain, source = first.nodes[0], first.nodes[2]
        values = dict(first.values)
        values["w"] = spice(width * count / devices_drawn, "u")
        values["ng"] = str(count // devices_drawn)
        values["m"] = str(devices_drawn)
        if drain == source:
            values["ad"] = values["as"] = spice(areas[drain] / 2 / devices_drawn, "p")
            values["pd"] = values["ps"] = spice(perimeters[drain] / 2 / devices_drawn, "u")
        else:
            values["ad"], values["as"] = (spice(areas[net] / devices_drawn, "p") for net in (drain, source))
            values["pd"], values["ps"] = (spice(perimeters[net] / devices_drawn, "u") for net in (drain, source))
        joined.append(Device(first.name, [drain, gate, source, body], model, values))
    return others + joined


def drop_floating(devices, capacitors, ports):
    """A net that only capacitors touch is removed, and its capacitors are joined in series between each pair of
    its neighbours (star to mesh), which keeps their charge at every frequency."""
    used = set(ports) | {node for device in devices for node in device.nodes}
    floating = {net for pair in capacitors for net in pair} - used
    for net in sorted(floating):
        around = {next(iter(pair - {net})): value for pair, value in capacitors.items() if net in pair}
        for pair in [pair for pair in capacitors if net in pair]:
            del capacitors[pair]
        total = sum(around.values())
        names = sorted(around)
        for index, a in enumerate(names):
            for b in names[index + 1:]:
                key = frozenset((a, b))
                capacitors[key] = capacitors.get(key, 0.0) + around[a] * around[b] / total
    return capacitors


def lump(capacitors, smallest, ground=GROUND, kept=TANK):
    """Couplings under smallest farads between two nets neither of which carries the tank swing (kept, a pattern
    that matches the whole name) nor is ground go to ground at both ends."""
    lumped = defaultdict(float)
    for pair, value in capacitors.items():
        if ground not in pair and value < smallest and not any(kept.fullmatch(net) for net in pair):
            for net in pair:
                lumped[frozenset((net, ground))] += value
        else:
            lumped[pair] += value
    return dict(lumped)


def write(netlist, source):
    lines = [f"* Generated by layout/pex.py from {source}; edit the drawing or the script, not this file",
             netlist.header]
    for device in netlist.devices:
        values = " ".join(f"{key}={value}" for key, value in device.values.items())
        lines.append(f"{device.name} {' '.join(device.nodes)} {device.model} {values}".rstrip())
    for index, (pair, value) in enumerate(sorted(netlist.capacitors.items(), key=lambda item: sorted(item[0]))):
        a, b = sorted(pair)
        lines.append(f"Cw{index} {a} {b} {value:.6g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def total(capacitors):
    return sum(capacitors.values())


def convert(text, smallest=LUMP):
    netlist = read(text)
    before = total(netlist.capacitors)
    devices = join_fingers(netlist.devices)
    capacitors = dict(netlist.capacitors)
    capacitors = drop_floating(devices, capacitors, netlist.ports)
    capacitors = lump(capacitors, smallest)
    if before and not math.isfinite(total(capacitors)):
        raise NetlistError("the capacitance is not finite")
    return Netlist(netlist.header, netlist.ports, devices, capacitors)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The bank's extraction with whole devices and small couplings lumped")
    parser.add_argument("source", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--lump", type=float, default=LUMP, help="couplings below this many farads go to ground")
    options = parser.parse_args(arguments)
    try:
        netlist = convert(options.source.read_text(), options.lump)
    except (OSError, NetlistError) as problem:
        print(f"pex: {problem}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(write(netlist, options.source))
    print(f"pex: {len(netlist.devices)} devices, {len(netlist.capacitors)} capacitors, "
          f"{total(netlist.capacitors) * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
