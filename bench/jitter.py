"""Random jitter and phase noise estimate: the oscillator's impulse sensitivity and frozen-point device noise,
and the loop's own sources, shaped by the loop model at both ends of the comparator window. pn_1mhz_dbc is the
free-running oscillator's phase noise at 1 MHz, as the row phase_noise_1mhz reads it; the locked output's is
locked_pn_1mhz_dbc."""

import argparse
import math
import re
import resource
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from bench import blocks
from bench.codes import PUMP_CODE, preset_codes
from bench.ngspice import SimulationError, corner, environment, figure, folder, guarded, level, run, say
from bench.oscillator import BIAS, loads
from bench.oscillator import frequencies as oscillator_frequencies
from bench.oscillator import settled as oscillator_settled
from meas import jitter as measure
from meas.loop import tuning_fit
from meas.wave import MeasureError, crossings, differential_crossings, read_wrdata
from model import loop

CARRIER = 6e9
REFERENCE_HZ = 187.5e6
DIVISION = 32
BAND = (10e3, 100e6)
# offsets of the noise runs, three a decade over the integration band. Each source's density at the loop's input
# is taken as a power law between them onto FINE_OFFSETS, where the loop's transfers are applied and the jitter is
# integrated: on the 13 points alone the loop's peaking read the jitter about 4% low at fast (design review, LR-11).
OFFSETS = np.logspace(4, 8, 13)
FINE_OFFSETS = measure.fine_offsets(*BAND, 40)
# the offset of the phase noise figures, a point of FINE_OFFSETS
FIGURE_OFFSET = 1e6

# Kicks: 16 differential (+q into outp, -q out of outn) and 8 common (+q into both), each 8 cycles after the last,
# read alone before the next, with one doubled differential kick at the phase of the first for the linearity check.
# On the regulated core a kick's phase still moves a few cycles on; read after five cycles, the doubled kick at fast
# came to 0.904 of twice the single one (a CI run of the regulated core before this spacing, 2026-12-25), after
# eight 1.004 (doc/notes, the regulated oscillator core). Eight cycles leave a kick seven crossings of its own.
DIFFERENTIAL_KICKS = 16
COMMON_KICKS = 8
KICK_CHARGE = 5e-15
KICK_SIGMA = 2e-12
KICK_CYCLES = 8
START_CYCLES = 18
STEPS_A_CYCLE = 100
LINEARITY_TOLERANCE = 0.05
# the reference run keeps its last points of every held net for the frozen cycle
TAIL_POINTS = 800
FROZEN_POINTS = 16
# DC feeds hold a net's bias at the transient's value and leave it free at every noise frequency
FEED_HENRY = 1e9
HOLD_HENRY = 1e-15

LEVELS = ("spice/coil.spice", "spice/vco.spice", "spice/divider.spice")


# Netlist hierarchy

@dataclass
class Cell:
    name: str
    ports: list
    lines: list
    children: list = field(default_factory=list)
    nets: list = field(default_factory=list)
    inductive: bool = False


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.split("\n"):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element_nodes(line):
    """Nets of one element line, and the subcircuit it instantiates (or None)."""
    if line.startswith("."):
        return [], None
    words = [word for word in line.split() if "=" not in word and not word.startswith("{")]
    kind = words[0][0].lower()
    if kind == "x":
        return [word.lower() for word in words[1:-1]], words[-1].lower()
    if kind in "rclvibdh":
        return [word.lower() for word in words[1:3]], None
    if kind in "eg":
        return [word.lower() for word in words[1:5]], None
    raise SimulationError(f"an element of an unknown kind: {line[:60]}")


def parse_cells(texts):
    """Every subcircuit defined in texts, with its instances and its own internal nets."""
    cells, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = Cell(words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], [])
            elif head == ".ends":
                if current is not None:
                    cells[current.name] = current
                current = None
            elif current is not None and not head.startswith("."):
                current.lines.append(line)
    for cell in cells.values():
        nets = []
        for line in cell.lines:
            nodes, child = element_nodes(line)
            if child is not None:
                cell.children.append((line.split()[0].lower(), child))
            cell.inductive |= line[0].lower() == "l"
            for node in nodes:
                if node not in cell.ports and node != "0" and node not in nets:
                    nets.append(node)
        cell.nets = nets
    return cells


def held_nets(cells, top_lines, driven):
    """Full names of the nets to be fed: the top level's own nets less the driven ones, and the internal nets of
    every instance of our cells below it. Cells with inductors are left alone, since a feed there would close a
    loop of inductors at DC."""
    names = []
    for line in top_lines:
        nodes, child = element_nodes(line)
        for node in nodes:
            if node != "0" and node not in driven and node not in names:
                names.append(node)
        if child in cells:
            names += _below(cells, line.split()[0].lower(), child)
    return names


def _below(cells, path, name):
    cell = cells[name]
    if cell.inductive:
        return []
    names = [f"{path}.{net}" for net in cell.nets]
    for instance, child in cell.children:
        if child in cells:
            names += _below(cells, f"{path}.{instance}", child)
    return names


def with_feeds(cells, texts):
    """The netlists again with a DC feed on every internal net of our cells: a source through a large inductor,
    whose value each frozen point alters."""
    out, current = [], None
    for text in texts:
        for line in logical_lines(text):
            head = line.split()[0].lower()
            if head == ".subckt":
                current = line.split()[1].lower()
            elif head == ".ends":
                if current in cells and not cells[current].inductive:
                    for net in cells[current].nets:
                        out += feed_lines(net)
                current = None
            out.append(line)
    return "\n".join(out) + "\n"


def feed_lines(net):
    """A DC feed on a net, and the current through it as a voltage for noise analyses. Altering the inductor to
    HOLD_HENRY turns the feed into a hold whose current is the net's short-circuit noise."""
    return [f"Vfeed_{net} feed__{net} 0 0", f"Lfeed_{net} {net} feed__{net} {FEED_HENRY:g}",
            f"Hsense_{net} sense__{net} 0 Vfeed_{net} 1"]


def flattened(name, kind):
    """The flattened name of a net's feed source (v), inductor (l) or sense node (sense)."""
    path, _, net = name.rpartition(".")
    if kind == "sense":
        return f"{path}.sense__{net}" if path else f"sense__{net}"
    return f"{kind}.{path}.{kind}feed_{net}" if path else f"{kind}feed_{net}"


def feed_source(name):
    return flattened(name, "v")


def top_feeds(names):
    return [line for name in names if "." not in name for line in feed_lines(name)]


# Runs

def spice_deck(name, lines, includes):
    """Write a deck of ours into the run folder."""
    text = [f"* {name}", f'.include "{environment("SIGNOFF_HEADER")}"']
    text += [f'.include "{path}"' for path in includes]
    path = folder() / f"{name}.sp"
    path.write_text("\n".join(text + list(lines) + [".end", ""]))
    return path


class Budget:
    """CPU seconds of every ngspice run, for bench.log and the cpu_s figure."""

    def __init__(self):
        self.seconds = 0.0

    def run(self, path, minutes=30):
        text, cpu = run(path, minutes)
        self.seconds += cpu
        say(f"{path.stem}: {cpu:.1f} s CPU")
        return text


# Oscillator level

BANK = "vco_bank"
STARTUP_HOLD = 0.0


def codes(vdd, band, segments):
    lines = [f"Vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1):g}" for bit in range(5)]
    return lines + [f"Vseg{index} seg{index} 0 {vdd * (index < segments):g}" for index in range(7)]


def startup_source(vdd, frozen=False):
    """startup held high for STARTUP_HOLD and then low; frozen points take it low, as after start-up."""
    if STARTUP_HOLD <= 0 or frozen:
        return "Vstartup startup 0 0"
    return f"Vstartup startup 0 pwl(0 {vdd} {STARTUP_HOLD:.4g} {vdd} {STARTUP_HOLD + 100e-12:.4g} 0)"


def fallback_source(vdd, fallback):
    return f"Vfallback fallback 0 {vdd:g}" if fallback else "Vfallback fallback 0 0"


def oscillator_circuit(vdd, band, segments, vctrl, frozen=False, fallback=False):
    """The oscillator level on its real loads, as the oscillator bench runs it, with vctrl on the filter and the
    comparators as in the loop."""
    return [f"Vsupply vdd 0 {vdd}", BIAS, *loads("ib_cp").split("\n"), *codes(vdd, band, segments),
            fallback_source(vdd, fallback), "Vslew slew 0 0", startup_source(vdd, frozen), "Vpreset preset 0 0",
            f"Vtune tune 0 {vctrl:.6g}", "Rtune tune vctrl 30k",
            "Xlpf vctrl preset fallback vdd 0 lpf",
            "Xvcomp vctrl vc_hi vc_lo ib_cmp vdd 0 vcomp",
            "Xvco outp outn vctrl band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6 fallback slew "
            "startup ib_vco ib_bank vdd 0 vco",
            "Xdivider outp outn divided_p divided_n ib_div vdd 0 div_cml",
            "Xconverter divided_p divided_n divided ib_c2c vdd 0 cml2cmos",
            "Xbuffer outp outn clock_p clock_n ib_out vdd 0 outbuf",
            "Clane_p clock_p 0 100f", "Clane_n clock_n 0 100f",
            "Ikick outp 0 pulse(0 100u 0.1n 20p 20p 100p 1)"]


def driven_nets(lines):
    """Top-level nets that a voltage source sets."""
    return {element_nodes(line)[0][0] for line in lines if line[0].lower() == "v"}


@dataclass
class Kicks:
    times: np.ndarray
    kinds: list


def plan_kicks(edges, period, start):
    """Kick times at chosen phases of the run without kicks, one every KICK_CYCLES cycles from start."""
    phases = [(index + 0.5) / DIFFERENTIAL_KICKS for index in range(DIFFERENTIAL_KICKS)] + [0.5 / DIFFERENTIAL_KICKS]
    phases += [(index + 0.25) / COMMON_KICKS for index in range(COMMON_KICKS)]
    kinds = ["differential"] * DIFFERENTIAL_KICKS + ["doubled"] + ["common"] * COMMON_KICKS
    times = []
    for slot, phase in enumerate(phases):
        index = int(np.searchsorted(edges, start + slot * KICK_CYCLES * period))
        if index + 1 >= len(edges):
            raise SimulationError("the run without kicks ended before the last kick's slot")
        times.append(edges[index] + phase * (edges[index + 1] - edges[index]))
    return Kicks(np.array(times), kinds)


def kick_sources(kicks):
    """Gaussian charge kicks as behavioural current sources, with no breakpoints to disturb the time steps."""
    scale = KICK_CHARGE / (KICK_SIGMA * math.sqrt(2 * math.pi))

    def train(kinds):
        terms = [f"{weight * scale:.6e}*exp(-0.5*((time-{time:.9e})/{KICK_SIGMA:g})^2)"
                 for time, kind in zip(kicks.times, kicks.kinds) for name, weight in kinds if kind == name]
        return " + ".join(terms)

    differential = train((("differential", 1), ("doubled", 2)))
    common = train((("common", 1),))
    return [f"Bkick_d outn outp I={differential}", f"Bkick_cp 0 outp I={common}", f"Bkick_cn 0 outn I={common}"]


def tail_lines(saved):
    """Control lines that keep the last TAIL_POINTS points of the saved nets in a plot of their own."""
    lines = [f"let first = length(time) - {TAIL_POINTS}", "let last = length(time) - 1",
             "let tail_time = time[first, last]"]
    lines += [f"let tail_{index} = v({name})[first, last]" for index, name in enumerate(saved)]
    lines += ["setplot new", "let time = tran1.tail_time", "settype time time", "setscale time"]
    lines += [f"let s{index} = tran1.tail_{index}" for index in range(len(saved))]
    return lines + ["wrdata isf_tail.txt " + " ".join(f"s{index}" for index in range(len(saved)))]


@dataclass
class Sensitivity:
    """The oscillator's impulse sensitivity (rad/C) to charge into outp and into outn, as Fourier coefficients
    over the phase in cycles after a rising crossing of outp - outn, and the frozen cycle's states."""

    differential: np.ndarray
    common: np.ndarray
    frequency: float
    states: list
    phases: np.ndarray

    def into(self, node, phases):
        differential = measure.fourier_value(self.differential, phases)
        common = measure.fourier_value(self.common, phases)
        return (common + differential) / 2 if node == "p" else (common - differential) / 2


def impulse_sensitivity(budget, vdd, band, segments, vctrl, period, held, fallback=False):
    """The run without kicks, then the kicked run; the shift of every kick against the same run without it."""
    circuit = oscillator_circuit(vdd, band, segments, vctrl, fallback=fallback)
    includes = [environment("SIGNOFF_NETLIST")] + [str(level(part)) for part in LEVELS[:2]]
    tmax = period / STEPS_A_CYCLE
    slots = DIFFERENTIAL_KICKS + 1 + COMMON_KICKS
    start = START_CYCLES * period + STARTUP_HOLD
    stop = start + (slots + 1) * KICK_CYCLES * period
    saved = ["outp", "outn", "vctrl"] + held
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop:.6e} 0 {tmax:.4e}"]

    reference = spice_deck("isf_reference", circuit + [".save " + " ".join(f"v({name})" for name in saved)]
                           + control + ["wrdata isf_reference.txt v(outp) v(outn)"] + tail_lines(saved) + [".endc"],
                           includes)
    budget.run(reference, minutes=40)
    plain = read_wrdata(folder() / "isf_reference.txt")
    edges = differential_crossings(plain["time"], plain["v(outp)"], plain["v(outn)"])
    kicks = plan_kicks(edges, period, start)

    kicked = spice_deck("isf_kicked", circuit + kick_sources(kicks) + [".save v(outp) v(outn)"] + control
                        + ["wrdata isf_kicked.txt v(outp) v(outn)", ".endc"], includes)
    budget.run(kicked, minutes=40)
    wave = read_wrdata(folder() / "isf_kicked.txt")
    moved = differential_crossings(wave["time"], wave["v(outp)"], wave["v(outn)"])

    shifts = measure.kick_shifts(edges, moved, kicks.times, guard=5 * KICK_SIGMA)
    phases = measure.kick_phases(edges, kicks.times)
    kinds = np.array(kicks.kinds)
    single, doubled = shifts[0], shifts[kinds == "doubled"][0]
    ratio = measure.linearity(single, doubled)
    say(f"linearity: a kick of {2 * KICK_CHARGE * 1e15:g} fC at phase {phases[kinds == 'doubled'][0]:.3f} moved "
        f"{doubled * 1e3:.4f} mrad, {ratio:.4f} of twice the {KICK_CHARGE * 1e15:g} fC kick at {phases[0]:.3f}")
    if abs(ratio - 1) > LINEARITY_TOLERANCE:
        raise SimulationError(f"a doubled kick moved the phase {ratio:.3f} times twice a single one: not linear")
    differential = kinds == "differential"
    common = kinds == "common"
    np.savetxt(folder() / "isf_kicks.txt", np.column_stack([kicks.times, phases, shifts, [k[0] == "c" for k in kinds]]),
               header="time_s phase_cycles shift_rad common")
    say("differential kicks (phase: mrad): " + ", ".join(f"{p:.3f}: {s * 1e3:+.3f}" for p, s in
                                                       zip(phases[differential], shifts[differential])))
    say("common kicks (phase: mrad): " + ", ".join(f"{p:.3f}: {s * 1e3:+.3f}" for p, s in
                                                 zip(phases[common], shifts[common])))
    fit_d = measure.fourier_fit(phases[differential], shifts[differential] / KICK_CHARGE, DIFFERENTIAL_KICKS // 2 - 1)
    fit_c = measure.fourier_fit(phases[common], shifts[common] / KICK_CHARGE, COMMON_KICKS // 2 - 1)

    states, frequency, frozen = frozen_cycle(saved)
    return Sensitivity(fit_d, fit_c, frequency, states, frozen)


def frozen_cycle(saved):
    """Every saved net at FROZEN_POINTS phases of the last whole cycle of the run without kicks."""
    table = read_wrdata(folder() / "isf_tail.txt")
    values = {name: table[f"s{index}"] for index, name in enumerate(saved)}
    edges = crossings(table["time"], values["outp"] - values["outn"], 0.0, "rise")
    if len(edges) < 2:
        raise SimulationError(f"the last {TAIL_POINTS} points of the run without kicks hold no whole cycle")
    phases = np.arange(FROZEN_POINTS) / FROZEN_POINTS
    times = edges[-2] + phases * (edges[-1] - edges[-2])
    states = [{name: float(np.interp(time, table["time"], wave)) for name, wave in values.items()} for time in times]
    return states, 1 / (edges[-1] - edges[-2]), phases


# Frozen-point noise

SENSES = {"p": "sense_p", "n": "sense_n", "sum": "sense_sum"}
SLOW_SWEEP = f"dec 3 {OFFSETS[0]:g} {OFFSETS[-1]:g}"
HOLDS = {"outp": "vhold_p", "outn": "vhold_n", "vctrl": "vhold_ctrl"}

# Sources of the oscillator's noise, by the first pattern that the device's noise vector matches
OSCILLATOR_SOURCES = [
    ("core pair", r"\.xvco\.xcore\.xm[np][12]\."),
    ("regulator", r"\.xvco\.xcore\.xreg\."),
    ("tail", r"\.xvco\.xcore\."),
    ("varactors", r"\.xvco\.xbank\.x(mv|rg|cc)"),
    ("bank switches", r"\.xvco\.xbank\.x(msw|rb|cb|mpi|mni|mpo|mno)"),
    ("varactor bias", r"\.xvco\.xbank\."),
    ("coil", r"\.xvco\.xcoil\."),
    ("bias", r"\.xbias\."),
    ("tank loads", r"\.x(divider|converter|buffer)\."),
    ("filter and comparators", r"\.x(lpf|vcomp)\."),
    ("bench loads", r"^onoise_(n\.xmload_|rtune)"),
]


def source_of(name, patterns):
    for label, pattern in patterns:
        if re.search(pattern, name):
            return label
    return "other"


def hold_lines():
    """Ideal holds on the tank nodes and vctrl, with the tank's short-circuit noise currents as voltages."""
    return ["Vhold_p outp 0 0", "Vhold_n outn 0 0", "Vhold_ctrl vctrl 0 0",
            "Hsense_p sense_p 0 Vhold_p 1", "Hsense_n sense_n 0 Vhold_n 1",
            "Hsense_a sense_a 0 Vhold_p 1", "Hsense_sum sense_sum sense_a Vhold_n 1",
            "Vnoise_in noise_in 0 dc 0 ac 1", ".option sparse"]


def alter_lines(state, held, holds=HOLDS):
    lines = [f"alter {source} dc = {state[net]:.7g}" for net, source in holds.items()]
    return lines + [f"alter {feed_source(name)} dc = {state[name]:.7g}" for name in held]


def noise_lines(output, sweep, file):
    """One noise analysis into a raw file of its own. Plots are cleared first, so the spectrum is always noise1;
    the whole plot is written, since naming a few hundred vectors costs more than the analysis."""
    return ["destroy all", f"noise {output} vnoise_in {sweep} 1", "setplot noise1", f"write {file} all"]


def read_noise(path):
    """Frequencies and, for every device, its noise density (V^2/Hz) at the analysis' output, from one raw file,
    which is removed once read."""
    names, values = measure.read_raw(path)
    if names[0] != "frequency":
        raise SimulationError(f"{path.name} is not a noise spectrum")
    columns = {name: index for index, name in reversed(list(enumerate(names)))}
    densities = {name: values[:, columns[name]] ** 2 for name in measure.device_totals(names)}
    path.unlink()
    return values[:, 0], densities


def tuning_nodes(cells, bank_path):
    """The MOS varactors of the bank: nodes whose slow voltage moves the frequency. Each varactor's channel (drain
    and source tied) and gate, with the varactor's width."""
    varactors = []
    for line in cells[BANK].lines:
        nodes, child = element_nodes(line)
        if child and "rfmode=1" in line.lower() and len(nodes) == 4 and nodes[0] == nodes[2]:
            width = re.search(r"\bw=([0-9.]+)u", line.lower())
            if not width:
                raise SimulationError(f"no width on the varactor line '{line[:50]}'")
            varactors.append((f"{bank_path}.{nodes[1]}", nodes[0], float(width[1])))
    if not varactors:
        raise SimulationError("no MOS varactor found in the bank")
    return varactors


def instance_paths(cells, top_lines, name):
    """Flattened paths of every instance of cell name under the top level."""
    found = []

    def walk(path, cell):
        if cell == name:
            found.append(path)
        elif cell in cells:
            for instance, child in cells[cell].children:
                walk(f"{path}.{instance}", child)

    for line in top_lines:
        _, child = element_nodes(line)
        if child:
            walk(line.split()[0].lower(), child)
    return found


@dataclass
class Tuning:
    """Frequency against vctrl at the loop's codes as f0 + k1 (v - centre) + k2 (v - centre)^2."""

    f0: float
    k1: float
    k2: float
    centre: float

    def frequency(self, vctrl):
        return self.f0 + self.k1 * (vctrl - self.centre) + self.k2 * (vctrl - self.centre) ** 2

    def gain(self, vctrl):
        return self.k1 + 2 * self.k2 * (vctrl - self.centre)

    def control_for(self, target, low, high):
        """The vctrl inside low to high nearest to giving target, and whether it gives it."""
        grid = np.linspace(low, high, 601)
        error = np.abs(self.frequency(grid) - target)
        best = float(grid[np.argmin(error)])
        return best, bool(np.min(error) < abs(self.gain(best)) * (grid[1] - grid[0]))


def oscillator_phase_noise(budget, sensitivity, circuit, frozen_circuit, cells, texts, held, tuning,
                           fallback=False):
    """Tank noise currents at every frozen point and the tuning nodes' voltage noise at the first; the free-running
    oscillator's phase noise at OFFSETS by source."""
    held_file = folder() / "held_cells.spice"
    held_file.write_text(with_feeds(cells, texts))
    lines = frozen_circuit + hold_lines() + top_feeds(held)
    first = alter_lines(sensitivity.states[0], held)

    banks = instance_paths(cells, circuit, BANK)
    if len(banks) != 1:
        raise SimulationError(f"{len(banks)} instances of {BANK} in the oscillator deck, one expected")
    varactors = tuning_nodes(cells, banks[0])
    nodes, gains = tuning_gains(varactors, cells[BANK].ports, banks[0], sensitivity.states[0], tuning, fallback)
    frequency = sensitivity.frequency

    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, state in enumerate(sensitivity.states):
        control += alter_lines(state, held)
        for key, node in SENSES.items():
            control += noise_lines(f"v({node})", SLOW_SWEEP, f"oscillator_{index:02d}_{key}_slow.raw")
            control += noise_lines(f"v({node})", f"lin 1 {frequency:.6e} {frequency:.6e}",
                                   f"oscillator_{index:02d}_{key}_white.raw")
    control += first
    for index, node in enumerate(nodes):
        control += noise_lines(f"v({node})", SLOW_SWEEP, f"tuning_{index:02d}.raw")
    budget.run(spice_deck("oscillator_noise", lines + control + [".endc"], [held_file]), minutes=30)

    count = len(sensitivity.states)
    tables = {(index, key, part): read_noise(folder() / f"oscillator_{index:02d}_{key}_{part}.raw")
              for index in range(count) for key in SENSES for part in ("slow", "white")}
    offsets = tables[0, "p", "slow"][0]
    if len(offsets) != len(OFFSETS) or not np.allclose(offsets, OFFSETS, rtol=1e-6):
        raise SimulationError("the slow noise sweep did not give the expected offsets")
    isf_p, isf_n = sensitivity.into("p", sensitivity.phases), sensitivity.into("n", sensitivity.phases)
    tuning_tables = [read_noise(folder() / f"tuning_{index:02d}.raw")[1] for index in range(len(nodes))]

    by_device = {}
    for name in tables[0, "p", "slow"][1]:
        def stacked(part, key):
            return np.array([tables[index, key, part][1][name] for index in range(count)])
        white = measure.effective_isf(isf_p, isf_n, *(stacked("white", key)[:, 0] for key in SENSES))
        slow = measure.effective_isf(isf_p, isf_n, *(stacked("slow", key) for key in SENSES))
        injected = measure.oscillator_phase_noise(OFFSETS, white, slow)
        moved = measure.modulation_phase_noise(OFFSETS, gains, [table[name] for table in tuning_tables])
        by_device[name] = (injected, moved)
    return by_device


def tuning_gains(varactors, ports, bank, state, tuning, fallback=False):
    """Each tuning node's sensitivity (Hz/V): a varactor's channel moves the frequency by its share of the
    tracking segment's gain at the channel's voltage, and its gate by as much the other way. In fallback every
    segment's channel follows vctrl, so the gain is shared over every varactor."""
    tracking = sum(width for _, channel, width in varactors if channel == "vctrl" or fallback)
    if tracking <= 0:
        raise SimulationError("no varactor of the bank follows vctrl")
    gains = {}
    for gate, channel, width in varactors:
        if channel in ports and channel != "vctrl":
            raise SimulationError(f"a varactor's channel is the bank's port {channel}, not vctrl")
        node = "vctrl" if channel == "vctrl" else f"{bank}.{channel}"
        share = tuning.gain(state[node]) * width / tracking
        gains[gate] = gains.get(gate, 0.0) - share
        if node != "vctrl":
            gains[node] = gains.get(node, 0.0) + share
    return list(gains), np.array(list(gains.values()))


# The oscillator's part

TUNING_CENTRE = 0.6


def tuning_controls(window):
    """This bench's tuning points: the comparator window's two ends, the farthest the loop rests at either end
    before a tracking step, and TUNING_CENTRE between them, each to 0.1 mV as the decks read them, so that the
    oscillator's gain at either end is measured, not extrapolated (design review, LR-11)."""
    low, high = (round(float(value), 4) for value in window)
    if not low < TUNING_CENTRE < high:
        raise SimulationError(f"the comparator window {low:.4f} to {high:.4f} V does not hold {TUNING_CENTRE} V")
    return low, TUNING_CENTRE, high


def oscillator_part(budget, vdd, band, segments, controls, fallback=False):
    """Tuning at the loop's codes at controls (the window's ends and its centre), the impulse sensitivity at the
    vctrl of 6 GHz, and the frozen-point noise."""
    if fallback:
        found = oscillator_settled(vdd, [(band, segments, control, 1) for control in controls], "tuning")
    else:
        found = oscillator_frequencies(vdd, band, segments, controls, "tuning")
    tuning = Tuning(*tuning_fit(controls, found, TUNING_CENTRE), TUNING_CENTRE)
    vctrl, reached = tuning.control_for(CARRIER, controls[0], controls[-1])
    say(f"tuning at band {band}, {segments} segments{', fallback' if fallback else ''}: " + ", ".join(f"{f / 1e9:.5f} GHz at {v} V" for v, f in
        zip(controls, found)) + f"; {CARRIER / 1e9:g} GHz " + (f"at {vctrl:.4f} V" if reached else
        f"out of the window, nearest at {vctrl:.4f} V") + f", gain there {tuning.gain(vctrl) / 1e6:.2f} MHz/V")

    texts = [open(environment("SIGNOFF_NETLIST")).read()] + [level(part).read_text() for part in LEVELS[:2]]
    cells = parse_cells(texts)
    circuit = oscillator_circuit(vdd, band, segments, vctrl, fallback=fallback)
    held = held_nets(cells, circuit, driven_nets(circuit) | set(HOLDS))
    say(f"{len(held)} nets held at the frozen points")
    sensitivity = impulse_sensitivity(budget, vdd, band, segments, vctrl, 1 / tuning.frequency(vctrl), held,
                                      fallback)
    say(f"oscillator over the frozen cycle {sensitivity.frequency / 1e9:.5f} GHz")
    frozen = oscillator_circuit(vdd, band, segments, vctrl, frozen=True, fallback=fallback)
    by_device = oscillator_phase_noise(budget, sensitivity, circuit, frozen, cells, texts, held, tuning, fallback)
    return tuning, vctrl, sensitivity, by_device


# The loop's own sources

REFERENCE_EDGE = 50e-12
SOURCE_OHMS = 50
TANK_OHMS = 100
EDGE_STEPS = 50
EDGE_STOP = 14e-9
EDGE_FIRST = 2e-9
# The edge run releases restart this many oscillator cycles after its first reference edge, the cycles that the
# divider's last-stage gate takes off the first count, so that each feedback edge comes 0.2 to 1 ns after its
# reference edge and the detector's up and dn each rise to a full pulse. Released on the reference edge itself, the
# feedback edge led by 0.48 ns at slow and up was a runt of 30 ps, whose edge read 2.7 ps of white jitter (CI run of
# commit ce3143b, jitter/slow; doc/notes, calibration after a divider restart).
RELEASE_CYCLES = 8
EDGE_SWEEP = "dec 5 1e3 1e12"
PUMP_SWEEP = f"dec 3 {OFFSETS[0]:g} 1e9"
# the pump's white level for folding is its mean density over 100 MHz to 1 GHz, above its flicker corner
PUMP_WHITE = (100e6, 1e9)

LOOP_SOURCES = [
    ("pump", r"\.xcp\."),
    ("bias", r"\.xbias\."),
    ("filter resistor", r"\.xlpf\."),
    ("detector", r"\.xpfd\."),
    ("refbuf", r"\.x(ref_buffer|divider\.xbuffer)\."),
    ("divider", r"\.x(divider|control_clock)\."),
    ("comparators", r"\.xvcomp\."),
    ("oscillator at vctrl", r"\.xvco\."),
]

OTHER_BIAS = ("ib_vco", "ib_div", "ib_c2c", "ib_out", "ib_cmp", "ib_bank")


def pump_lines(vdd, up, down, fallback=False):
    code = [f"Vicp{k} icp{k} 0 {vdd * ((PUMP_CODE >> k) & 1):g}" for k in range(4)]
    return code + [fallback_source(vdd, fallback), f"Vup up 0 {vdd * up:g}", f"Vupb upb 0 {vdd * (1 - up):g}",
                   f"Vdn dn 0 {vdd * down:g}", f"Vdnb dnb 0 {vdd * (1 - down):g}",
                   "Xcp up upb dn dnb vctrl icp0 icp1 icp2 icp3 fallback ib_cp vdd 0 cp"]


def pump_noise(budget, vdd, vctrl, fallback=False):
    """Short-circuit noise current of the pump into vctrl with both sources on, as through the overlap."""
    lines = [f"Vsupply vdd 0 {vdd}", BIAS, *loads(*OTHER_BIAS).split("\n"), *pump_lines(vdd, 1, 1, fallback),
             f"Vhold_ctrl vctrl 0 {vctrl:.6g}", "Hsense_ctrl sense_ctrl 0 Vhold_ctrl 1",
             "Vnoise_in noise_in 0 dc 0 ac 1", ".option sparse"]
    includes = [environment("SIGNOFF_NETLIST")]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    control += noise_lines("v(sense_ctrl)", PUMP_SWEEP, "pump_noise.raw") + [".endc"]
    budget.run(spice_deck("pump_noise", lines + control, includes))
    return read_noise(folder() / "pump_noise.raw")


def filter_noise(budget, vdd, band, segments, vctrl, fallback=False):
    """Voltage noise at vctrl of the filter and every other load on it, the pump idle, vctrl fed at its bias."""
    lines = [f"Vsupply vdd 0 {vdd}", BIAS, *loads("ib_div", "ib_c2c", "ib_out").split("\n"),
             *pump_lines(vdd, 0, 0, fallback), *codes(vdd, band, segments), "Vslew slew 0 0", "Vstartup startup 0 0",
             "Vpreset preset 0 0", "Xlpf vctrl preset fallback vdd 0 lpf",
             "Xvcomp vctrl vc_hi vc_lo ib_cmp vdd 0 vcomp",
             "Xvco tank_p tank_n vctrl band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6 fallback "
             "slew startup ib_vco ib_bank vdd 0 vco",
             f"Vfeed_vctrl feed__vctrl 0 {vctrl:.6g}", f"Lfeed_vctrl vctrl feed__vctrl {FEED_HENRY:g}",
             "Vnoise_in noise_in 0 dc 0 ac 1", ".option sparse"]
    includes = [environment("SIGNOFF_NETLIST")] + [str(level(part)) for part in LEVELS[:2]]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    control += noise_lines("v(vctrl)", PUMP_SWEEP, "filter_noise.raw") + [".endc"]
    budget.run(spice_deck("filter_noise", lines + control, includes))
    return read_noise(folder() / "filter_noise.raw")


def edge_circuit(vdd, vctrl, middle, swing, frequency, fallback=False):
    """Reference and feedback paths as in the loop: the reference through refbuf, the divider level driven by a
    tank-like differential sine, the detector with the pump and filter as its load."""
    high = 1 / REFERENCE_HZ / 2 - REFERENCE_EDGE
    release = EDGE_FIRST + RELEASE_CYCLES / frequency
    return [f"Vsupply vdd 0 {vdd}", BIAS, *loads("ib_vco", "ib_out", "ib_cmp", "ib_bank").split("\n"),
            f"Vtank_p tank_p_source 0 sin({middle:.5g} {swing:.5g} {frequency:.9g})",
            f"Vtank_n tank_n_source 0 sin({middle:.5g} {-swing:.5g} {frequency:.9g})",
            f"Rtank_p tank_p_source tank_p {TANK_OHMS}", f"Rtank_n tank_n_source tank_n {TANK_OHMS}",
            # restart held through the operating point, where the TSPC stages have no state of their own, and
            # released RELEASE_CYCLES after the first reference edge
            f"Vrestart restart 0 pwl(0 {vdd} {release:.4g} {vdd} {release + REFERENCE_EDGE:.4g} 0)",
            "Xdivider tank_p tank_n fb cnt_clk restart ib_div ib_c2c vdd 0 divider",
            f"Vreference reference 0 pulse(0 {vdd} {EDGE_FIRST:.4g} {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} "
            f"{high:.6e} {1 / REFERENCE_HZ:.9e})",
            f"Rreference reference ref_in {SOURCE_OHMS}",
            "Xref_buffer ref_in ref vdd 0 refbuf",
            "Xcontrol_clock ref 0 clk_ctl vdd 0 tspc_div2",
            f"Vpfd_en pfd_en 0 pwl(0 0 1n 0 1.05n {vdd})",
            "Xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd",
            *[f"Vicp{k} icp{k} 0 {vdd * ((PUMP_CODE >> k) & 1):g}" for k in range(4)],
            fallback_source(vdd, fallback), "Vpreset preset 0 0",
            "Xcp up upb dn dnb vctrl icp0 icp1 icp2 icp3 fallback ib_cp vdd 0 cp",
            "Xlpf vctrl preset fallback vdd 0 lpf",
            f"Vtune tune 0 {vctrl:.6g}", "Rtune tune vctrl 30k",
            # with the pump's output on vctrl the operating point at fast fails to converge from zero
            f".nodeset v(vctrl)={vctrl:.6g}"]


@dataclass
class Stage:
    """One stage of an edge's path: the instance whose internal nets switch within it, and its output net (two
    for a differential output) with the direction of the edge that the next stage takes."""

    path: str
    output: tuple
    edge: str = "any"


# Paths from the last edge back to the source, as spice/divider.spice and spice/pll.spice wire them
REFERENCE_PATH = [Stage("xpfd", ("up",), "rise"), Stage("xref_buffer", ("ref",), "rise"),
                  Stage("", ("ref_in",), "rise")]
FEEDBACK_PATH = [Stage("xpfd", ("dn",), "rise"), Stage("xdivider.xbuffer", ("fb",), "rise"),
                 Stage("xdivider.xstage4", ("xdivider.by32",)), Stage("xdivider.xgate", ("xdivider.last_clock",)),
                 Stage("xdivider.xstage3", ("xdivider.by16",)),
                 Stage("xdivider.xstage2", ("xdivider.by8",)), Stage("xdivider.xstage1", ("xdivider.by4",)),
                 Stage("xdivider.xconverter", ("xdivider.by2",)),
                 Stage("xdivider.xprescaler", ("xdivider.half_p", "xdivider.half_n")),
                 Stage("", ("tank_p", "tank_n"))]
TIMED_SOURCES = {"vreference": "reference", "vtank_p": "tank_p_source", "vtank_n": "tank_n_source"}


@dataclass
class Crossing:
    nets: tuple
    time: float
    slew: float
    path: str


def level_of(table, nets):
    wave = table[nets[0]]
    return wave - table[nets[1]] if len(nets) == 2 else wave


def last_crossing(time, wave, threshold, before, edge="any"):
    found = []
    for direction in ("rise", "fall") if edge == "any" else (edge,):
        found += list(crossings(time, wave, threshold, direction))
    found = [value for value in found if value < before]
    return max(found) if found else None


def slope_at(time, wave, instant):
    near = np.abs(time - instant) <= 3e-12
    if np.count_nonzero(near) < 2:
        index = int(np.clip(np.searchsorted(time, instant), 1, len(time) - 1))
        near = np.zeros(len(time), bool)
        near[index - 1:index + 1] = True
    return abs(float(np.polyfit(time[near], wave[near], 1)[0]))


def path_crossings(table, path, circuit, cells, vdd):
    """Every switching event along an edge's path, from its last edge back: each stage's output crossing and the
    gates inside the stage that carried the edge from its input to its output."""
    time = table["time"]
    half = vdd / 2
    events = []
    stage = path[0]
    wave = level_of(table, stage.output)
    out = last_crossing(time, wave, 0 if len(stage.output) == 2 else half, time[-1], stage.edge)
    if out is None:
        raise SimulationError(f"no {stage.edge} edge of {stage.output[0]} in the edge run")
    for stage, source in zip(path[:-1], path[1:]):
        wave = level_of(table, stage.output)
        events.append(Crossing(stage.output, out, slope_at(time, wave, out), stage.path))
        before = level_of(table, source.output)
        start = last_crossing(time, before, 0 if len(source.output) == 2 else half, out, source.edge)
        if start is None:
            raise SimulationError(f"no edge of {source.output[0]} before the edge of {stage.output[0]}")
        events += causal_gates(table, cells, circuit, stage, out, start, vdd)
        out = start
    return events


def cell_at(cells, top_lines, path):
    lines = top_lines
    child = None
    for name in path.split("."):
        line = next((line for line in lines if line.split()[0].lower() == name), None)
        if line is None:
            raise SimulationError(f"no instance {path} in the deck")
        child = element_nodes(line)[1]
        lines = cells[child].lines if child in cells else []
    return child


def full_net(cells, top_lines, path, net):
    """The flattened name of a cell's net at instance path, following ports up to the net they join."""
    if not path or net == "0":
        return net
    parent, _, name = path.rpartition(".")
    lines = cells[cell_at(cells, top_lines, parent)].lines if parent else top_lines
    line = next(line for line in lines if line.split()[0].lower() == name)
    nodes, child = element_nodes(line)
    ports = cells[child].ports
    if net in ports:
        return full_net(cells, top_lines, parent, nodes[ports.index(net)])
    return f"{path}.{net}"


def causal_gates(table, cells, top_lines, stage, end, start, vdd):
    """From the stage's output back to its input: at each net, the input of the gate driving it (its channel-
    connected devices) that crossed half the supply last before it, as long as that was after the stage's input
    edge. Stack nodes and gates that switched beside the path, such as a detector's reset, are left out."""
    if not stage.path:
        return []
    devices = []
    for line in cells[cell_at(cells, top_lines, stage.path)].lines:
        nodes, child = element_nodes(line)
        if child and re.search(r"[np]mos", child) and len(nodes) == 4:
            drain, gate, source = (full_net(cells, top_lines, stage.path, node) for node in nodes[:3])
            devices.append((drain, gate, source))
    rails = {"vdd", "0"}
    time, half = table["time"], vdd / 2
    events, node, instant, seen = [], stage.output[0], end, {stage.output[0]}
    while True:
        group, growing = {node}, True
        while growing:
            growing = False
            for drain, _, source in devices:
                for near, far in ((drain, source), (source, drain)):
                    if near in group and far not in group and far not in rails:
                        group.add(far)
                        growing = True
        inputs = {gate for drain, gate, source in devices if drain in group or source in group} - group - rails
        # a net that no channel drives (an AC-coupled gate) has no charging current to time its edge by
        driven = {net for drain, _, source in devices for net in (drain, source)}
        inputs = {net for net in inputs if net in driven or not net.startswith(stage.path + ".")}
        best = None
        for net in inputs:
            if net not in table or np.ptp(table[net]) < 0.6 * vdd:
                continue
            found = last_crossing(time, table[net], half, instant)
            if found is not None and (best is None or found > best[1]):
                best = (net, found)
        if best is None or best[1] <= start or best[0] in seen or not best[0].startswith(stage.path + "."):
            return events
        node, instant = best
        seen.add(node)
        events.append(Crossing((node,), instant, slope_at(time, table[node], instant), stage.path))


def edge_noise(budget, vdd, vctrl, sensitivity, fallback=False):
    """The edge run, then the voltage noise at every switching event of the reference and feedback paths, frozen
    at its crossing; timing noise density (s^2/Hz) below half the reference rate by device."""
    middle = float(np.mean([state["outp"] for state in sensitivity.states]))
    swing = float(np.ptp([state["outp"] for state in sensitivity.states]) / 2)
    circuit = edge_circuit(vdd, vctrl, middle, swing, sensitivity.frequency, fallback)
    texts = [open(environment("SIGNOFF_NETLIST")).read(), level("spice/divider.spice").read_text()]
    cells = parse_cells(texts)
    held = held_nets(cells, circuit, driven_nets(circuit))
    saved = held + list(TIMED_SOURCES.values())
    includes = [environment("SIGNOFF_NETLIST"), str(level("spice/divider.spice"))]
    tmax = 1 / sensitivity.frequency / EDGE_STEPS
    start = EDGE_STOP - 1.3 / REFERENCE_HZ
    budget.run(spice_deck("edges", circuit + [".save " + " ".join(f"v({name})" for name in saved), ".control",
                                              "set wr_singlescale", "set wr_vecnames",
                                              f"tran 1p {EDGE_STOP:.4g} {start:.4g} {tmax:.4e}",
                                              "wrdata edges.txt " + " ".join(f"v({name})" for name in saved),
                                              ".endc"], includes))
    wave = read_wrdata(folder() / "edges.txt")
    table = {"time": wave["time"], **{name: wave[f"v({name})"] for name in saved}}
    events = {label: path_crossings(table, path, circuit, cells, vdd)
              for label, path in (("reference", REFERENCE_PATH), ("feedback", FEEDBACK_PATH))}
    for label, found in events.items():
        say(f"{label} path: " + ", ".join(f"{'-'.join(event.nets)} {event.slew * 1e-9:.2f} V/ns" for event in found))

    held_file = folder() / "held_edges.spice"
    held_file.write_text(with_feeds(cells, texts))
    frozen = edge_circuit_frozen(circuit, vdd) + top_feeds(held) + ["Vnoise_in noise_in 0 dc 0 ac 1",
                                                                    ".option sparse"]
    everything = [event for found in events.values() for event in found]

    def state_at(instant):
        return {name: float(np.interp(instant, table["time"], values)) for name, values in table.items()}

    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, event in enumerate(everything):
        control += alter_lines(state_at(event.time), held, timed_holds())
        control += [f"alter @{flattened(net, 'l')}[inductance] = {HOLD_HENRY:g}" for net in event.nets]
        control += ["destroy all", "op"] + [f"print i({feed_source(net)})" for net in event.nets]
        senses = [flattened(net, "sense") for net in event.nets]
        output = f"v({senses[0]})" if len(senses) == 1 else f"v({senses[0]},{senses[1]})"
        control += noise_lines(output, EDGE_SWEEP, f"edge_{index:02d}.raw")
        control += [f"alter @{flattened(net, 'l')}[inductance] = {FEED_HENRY:g}" for net in event.nets]
    text = budget.run(spice_deck("edge_noise", frozen + control + [".endc"], [held_file]))
    held_currents = [float(value) for value in re.findall(r"(?m)^i\(v[^)]*\)\s*=\s*(\S+)", text)]
    if len(held_currents) != sum(len(event.nets) for event in everything):
        raise SimulationError("edge_noise printed fewer hold currents than the events have nets")

    timing, report = {}, []
    for index, event in enumerate(everything):
        own = [held_currents.pop(0) for _ in event.nets]
        current = abs(own[0] - own[1]) if len(own) == 2 else abs(own[0])
        window = np.ptp(level_of(table, event.nets)) / 2 / event.slew
        frequencies, densities = read_noise(folder() / f"edge_{index:02d}.raw")
        total = 0
        for name, density in densities.items():
            below, share = measure.edge_timing_density(frequencies, density, current, window, REFERENCE_HZ)
            share = np.exp(np.interp(np.log(OFFSETS), np.log(below), np.log(np.maximum(share, 1e-300))))
            timing[name] = timing.get(name, 0) + share
            total = total + share
        report.append(f"{'-'.join(event.nets)} {window * 1e12:.0f} ps, {current / event.slew * 1e15:.0f} fF, "
                      f"{math.sqrt(total[-1] * REFERENCE_HZ / 2) * 1e15:.0f} fs")
    say("edge events (window, charged capacitance, white jitter an edge): " + "; ".join(report))
    return timing


def timed_holds():
    return {net: source for source, net in TIMED_SOURCES.items()}


def edge_circuit_frozen(circuit, vdd):
    """The edge circuit with its timed sources as plain values, which each frozen point alters, the detector
    enabled and the divider out of restart."""
    out = []
    for line in circuit:
        name = line.split()[0].lower()
        if name in TIMED_SOURCES:
            out.append(f"{line.split()[0]} {TIMED_SOURCES[name]} 0 0")
        elif name == "vpfd_en":
            out.append(f"Vpfd_en pfd_en 0 {vdd}")
        elif name == "vrestart":
            out.append("Vrestart restart 0 0")
        else:
            out.append(line)
    return out


# The loop

# The comparator window's two ends, where the loop is evaluated besides the vctrl of 6 GHz; the worst of the three gives the figures
ENDS = ("low end", "high end")
# ngspice gives an exact zero for a source that an ideal hold keeps from the node read; such a density is kept at
# NOTHING, as the table writes it, so that the power law between points is defined. Negative or missing densities
# still fail.
NOTHING = 1e-300


def loop_blocks(band, segments):
    """The model bench's block measurements that the loop needs at this corner: the pump's tables and the charge
    gains of its up and down pulses around the balance (measured in segmented mode and used in both, as the model
    bench does), the filter and its loads, and the detector's delay and up/down overlap (s)."""
    tables = blocks.pump()
    up_gain, down_gain, _ = blocks.pump_dynamics(tables)
    r, c1, c2, pole = blocks.filter_and_loads(band, segments)
    _, delay, overlap, _ = blocks.detector()
    return {"tables": tables, "up_gain": up_gain, "down_gain": down_gain, "r": r, "c1": c1, "c2": c2, "pole": pole,
            "delay": delay, "overlap": overlap}


def loop_point(pieces, vctrl, tuning, fallback=False, lagged=0.0):
    """The loop at vctrl: Icp from the pump's table currents, each scaled by its pulse's charge gain, as the model
    bench forms it over the window, and the oscillator's gain at vctrl from this bench's own tuning runs. In
    fallback the share lagged of the gain, which reaches the parked segments' lines, lags behind the lines' pole
    as in the model bench."""
    mode = "fallback" if fallback else "segmented"
    grid, up, down = pieces["tables"][mode]
    table = float(np.interp(vctrl, grid, up) + np.interp(vctrl, grid, down)) / 2
    icp = blocks.charge_current(pieces["tables"][mode], vctrl, pieces["up_gain"], pieces["down_gain"])
    extra = {"kvco_lagged": tuning.gain(vctrl) * lagged, "kvco_pole": pieces["pole"]} if fallback else {}
    point = loop.Loop(icp=icp, r=pieces["r"], c1=pieces["c1"], c2=pieces["c2"][mode], kvco=tuning.gain(vctrl),
                      division=DIVISION, delay=1 / REFERENCE_HZ / 2 + pieces["delay"], **extra)
    say(f"loop at {vctrl:.4f} V: Icp {icp * 1e6:.1f} uA (table {table * 1e6:.1f} uA, gains up "
        f"{pieces['up_gain']:.3f}, down {pieces['down_gain']:.3f}), R {pieces['r'] / 1e3:.2f} kOhm, C1 "
        f"{pieces['c1'] * 1e12:.3f} pF, C2 {point.c2 * 1e15:.1f} fF, Kvco {point.kvco / 1e6:.2f} MHz/V, detector "
        f"delay {pieces['delay'] * 1e12:.1f} ps, overlap {pieces['overlap'] * 1e12:.1f} ps; bandwidth "
        f"{loop.bandwidth(point) / 1e6:.3f} MHz, margin {loop.phase_margin(point):.1f} deg")
    return point


def loop_inputs(oscillator, pump, vctrl_noise, timing, overlap):
    """Each source's density where it enters the loop, at OFFSETS, by label and entry: the free-running
    oscillator's phase noise (rad^2/Hz) at "oscillator", the pump's current gated by the overlap (A^2/Hz) at
    "pump", the voltage at vctrl (V^2/Hz) at "vctrl", and the edges' timing (s^2/Hz) at "reference"."""
    inputs = {}

    def add(label, entry, value):
        inputs[label, entry] = inputs.get((label, entry), 0) + value

    for name, (injected, moved) in oscillator.items():
        add(source_of(name, OSCILLATOR_SOURCES), "oscillator", injected + moved)

    frequencies, densities = pump
    slow = frequencies <= OFFSETS[-1] * 1.001
    if np.count_nonzero(slow) != len(OFFSETS) or not np.allclose(frequencies[slow], OFFSETS, rtol=1e-6):
        raise SimulationError("the pump's noise sweep does not fall on the offsets")
    upper = (frequencies >= PUMP_WHITE[0]) & (frequencies <= PUMP_WHITE[1])
    duty = overlap * REFERENCE_HZ
    for name, density in densities.items():
        if name != "onoise_spectrum":
            gated = measure.gated_density(density[slow], float(np.mean(density[upper])), duty)
            add(source_of(name, LOOP_SOURCES), "pump", gated)

    frequencies, densities = vctrl_noise
    slow = frequencies <= OFFSETS[-1] * 1.001
    if np.count_nonzero(slow) != len(OFFSETS) or not np.allclose(frequencies[slow], OFFSETS, rtol=1e-6):
        raise SimulationError("the filter's noise sweep does not fall on the offsets")
    for name, density in densities.items():
        if name != "onoise_spectrum":
            add(source_of(name, LOOP_SOURCES), "vctrl", density[slow])

    for name, density in timing.items():
        if name != "onoise_spectrum":
            add(source_of(name, LOOP_SOURCES), "reference", density)
    return {key: np.where(np.asarray(value) == 0, NOTHING, value) for key, value in inputs.items()}


def output_phase_noise(point, inputs):
    """Phase noise (rad^2/Hz) of the locked output at FINE_OFFSETS by source, and the free-running oscillator's:
    each source's density at the loop's input taken as a power law between OFFSETS, then through the loop's
    transfer at point, whose Icp turns the pump's current into phase."""
    s = 2j * math.pi * FINE_OFFSETS
    from_oscillator = np.abs(loop.oscillator_transfer(point, s)) ** 2
    from_reference = np.abs(loop.reference_transfer(point, s)) ** 2
    transfers = {"oscillator": from_oscillator, "pump": from_reference * (2 * math.pi / point.icp) ** 2,
                 "vctrl": from_oscillator * np.abs(loop.oscillator_gain(point, s) / s) ** 2,
                 "reference": from_reference * (2 * math.pi * REFERENCE_HZ) ** 2}
    free, locked = {}, {}
    for (label, entry), density in inputs.items():
        fine = measure.log_interpolated(OFFSETS, density, FINE_OFFSETS)
        locked[label] = locked.get(label, 0) + transfers[entry] * fine
        if entry == "oscillator":
            free[label] = free.get(label, 0) + fine
    return free, locked


def write_table(free, locked, at):
    """phase_noise.txt: L(f) in dBc/Hz, estimates, of the free-running oscillator (free), of the locked output
    and of each source in it (locked), at FINE_OFFSETS, the sources in order of their share at index at."""
    labels = sorted(locked, key=lambda label: -locked[label][at])
    total_free = sum(free.values())
    total = sum(locked.values())
    columns = [FINE_OFFSETS, measure.single_sideband(total_free), measure.single_sideband(total)]
    columns += [measure.single_sideband(np.maximum(locked[label], 1e-300)) for label in labels]
    names = ["offset_hz", "free_running", "locked"] + [label.replace(" ", "_") for label in labels]
    np.savetxt(folder() / "phase_noise.txt", np.column_stack(columns), fmt="%.6g", header=" ".join(names))
    return total_free, total, labels


def figure_index():
    """The index of FIGURE_OFFSET in FINE_OFFSETS, which must hold it."""
    at = int(np.argmin(np.abs(FINE_OFFSETS - FIGURE_OFFSET)))
    if not math.isclose(FINE_OFFSETS[at], FIGURE_OFFSET, rel_tol=1e-9):
        raise SimulationError(f"the fine offsets hold no point at {FIGURE_OFFSET:g} Hz")
    return at


def at_figure_offset(density):
    """L(f) (dBc/Hz) at FIGURE_OFFSET of a total phase noise (rad^2/Hz) at FINE_OFFSETS."""
    density = np.asarray(density, float)
    if density.shape != FINE_OFFSETS.shape or not np.all(np.isfinite(density)):
        raise MeasureError(f"a phase noise needs a finite density at each of the {len(FINE_OFFSETS)} fine offsets")
    return float(measure.single_sideband(density[figure_index()]))


@dataclass
class Figures:
    """At each loop point: the locked output's rms jitter (s) and its L(f) at FIGURE_OFFSET, and the free-running
    oscillator's L(f) there (dBc/Hz); end is the point of the worst jitter, free_point that of the worst
    free-running phase noise."""

    jitters: dict
    locked_dbc: dict
    free_dbc: dict
    end: str
    free_point: str


def loop_figures(shaped):
    """The figures of each point's free-running and locked phase noise by source, as output_phase_noise gives
    them (a mapping of point to the pair). Each figure is judged at its worst point: rj_ps and the locked
    output's L(f) at the point of the worst jitter, pn_1mhz_dbc at the point of the worst free-running L(f) at
    1 MHz (the first named on a tie, as when the oscillator's noise is the same at every point). A point
    without a source on either side fails."""
    if not shaped:
        raise SimulationError("no loop point to take the figures at")
    jitters, locked_dbc, free_dbc = {}, {}, {}
    for name, (free, locked) in shaped.items():
        if not free or not locked:
            raise SimulationError(f"the {name} has no {'free-running' if not free else 'locked'} phase noise")
        total_free, total = sum(free.values()), sum(locked.values())
        jitters[name] = measure.rms_jitter(FINE_OFFSETS, total, CARRIER, *BAND)
        locked_dbc[name] = at_figure_offset(total)
        free_dbc[name] = at_figure_offset(total_free)
    end, _ = measure.worst_of(jitters)
    free_point, _ = measure.worst_of(free_dbc)
    return Figures(jitters, locked_dbc, free_dbc, end, free_point)


def parked_share():
    """The share of the bank's varactor width on the parked segments' lines, which in fallback follow vctrl."""
    texts = [open(environment("SIGNOFF_NETLIST")).read()]
    varactors = tuning_nodes(parse_cells(texts), "xbank")
    total = sum(width for _, _, width in varactors)
    return sum(width for _, channel, width in varactors if channel != "vctrl") / total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fallback", action="store_true",
                        help="every run and the loop in fallback mode, each figure named fallback_*")
    fallback = parser.parse_args().fallback
    prefix = "fallback_" if fallback else ""
    vdd = corner()["vdd"]
    band, segments = preset_codes()
    say(f"jitter estimate at {corner()['name']}, band {band}, {segments} segments"
        + (", fallback mode" if fallback else "") + "; random jitter and phase noise "
        "here are estimates from impulse sensitivity and frozen-point .noise runs, not from a noisy transient")
    budget = Budget()
    _, _, _, window, _ = blocks.comparators()
    controls = tuning_controls(window)
    # the loop's block decks need no oscillator run, so they go beside the oscillator's part
    with ThreadPoolExecutor(max_workers=1) as pool:
        blocks_done = pool.submit(loop_blocks, band, segments)
        tuning, vctrl, sensitivity, oscillator = oscillator_part(budget, vdd, band, segments, controls, fallback)
        pieces = blocks_done.result()
    lagged = parked_share() if fallback else 0.0
    if fallback:
        say(f"fallback: {lagged * 100:.1f}% of the varactor width follows vctrl through the segment lines")
    voltages = {"6 GHz point": vctrl, ENDS[0]: controls[0], ENDS[-1]: controls[-1]}
    points = {name: loop_point(pieces, value, tuning, fallback, lagged) for name, value in voltages.items()}
    pump = pump_noise(budget, vdd, vctrl, fallback)
    vctrl_noise = filter_noise(budget, vdd, band, segments, vctrl, fallback)
    timing = edge_noise(budget, vdd, vctrl, sensitivity, fallback)
    # The oscillator's own noise and the loop sources' densities are those at the vctrl of 6 GHz at every point;
    # only the loop's transfer, with its Icp and Kvco, moves to each end of the window.
    say(f"the oscillator's own noise and the loop sources' densities are those at the vctrl of 6 GHz ({vctrl:.4f} "
        "V) at every point; only the loop's transfer (Icp and Kvco) is taken at each end of the window")
    inputs = loop_inputs(oscillator, pump, vctrl_noise, timing, pieces["overlap"])
    shaped = {name: output_phase_noise(point, inputs) for name, point in points.items()}
    found = loop_figures(shaped)
    say("estimate, locked output: " + ", ".join(
        f"{found.jitters[name] * 1e12:.3f} ps rms and {found.locked_dbc[name]:.2f} dBc/Hz at 1 MHz at the {name} "
        f"({value:.4f} V)" for name, value in voltages.items()))
    end, jitter = found.end, found.jitters[found.end]
    say(f"worst jitter: the {end} ({voltages[end]:.4f} V), {jitter * 1e12:.3f} ps; rj_ps, locked_pn_1mhz_dbc, "
        "bandwidth_mhz, the lines by source and the locked columns of phase_noise.txt below are that end's")
    say("estimate, free-running oscillator: " + ", ".join(
        f"{found.free_dbc[name]:.2f} dBc/Hz at 1 MHz at the {name}" for name in voltages) + "; pn_1mhz_dbc (row "
        f"phase_noise_1mhz) is the worst, at the {found.free_point}" + (
            f". The oscillator's own noise runs only at the vctrl of 6 GHz ({vctrl:.4f} V), and the points differ "
            "only in the loop's transfer, so the free-running figure is the same at each; no run takes the "
            "oscillator's noise at a window end" if len(set(found.free_dbc.values())) == 1 else ""))
    point = points[end]
    free, locked = shaped[found.free_point][0], shaped[end][1]
    at = figure_index()
    total_free, _, labels = write_table(free, locked, at)

    for label in labels:
        share = measure.rms_jitter(FINE_OFFSETS, np.maximum(locked[label], 1e-300), CARRIER, *BAND)
        say(f"estimate, {label}: {share * 1e15:.1f} fs rms, {measure.single_sideband(locked[label][at]):.1f} "
            "dBc/Hz at 1 MHz in the locked output")
    free_jitter = measure.rms_jitter(FINE_OFFSETS, total_free, CARRIER, *BAND)
    say(f"estimate, free-running oscillator at the {found.free_point}: {found.free_dbc[found.free_point]:.2f} "
        f"dBc/Hz at 1 MHz, {free_jitter * 1e12:.3f} ps rms over 10 kHz to 100 MHz")
    say(f"estimate, locked output at the {end}: {found.locked_dbc[end]:.2f} dBc/Hz at 1 MHz, "
        f"{jitter * 1e12:.3f} ps rms over 10 kHz to 100 MHz")
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = sum(part.ru_utime + part.ru_stime for part in usage)
    say(f"CPU {cpu:.0f} s, of which ngspice runs of this bench's own decks {budget.seconds:.0f} s")

    figure(f"{prefix}rj_ps", jitter * 1e12)
    figure(f"{prefix}pn_1mhz_dbc", found.free_dbc[found.free_point])
    figure(f"{prefix}locked_pn_1mhz_dbc", found.locked_dbc[end])
    figure(f"{prefix}bandwidth_mhz", loop.bandwidth(point) / 1e6)
    figure("cpu_s", cpu)


if __name__ == "__main__":
    guarded(main, "jitter")
