"""Block measurements at the corner that the model and loop benches share, and the model's phase step."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench import oscillator
from bench.codes import PUMP_CODE
from bench.ngspice import ROOT, SimulationError, corner, folder, measures, plain_deck, run, say
from meas import model as measure
from meas.loop import check_step, step_offsets
from meas.pump import BalanceOutside, overlap
from meas.wave import MeasureError, crossings, read_wrdata
from model.build import osdi

DECKS = ROOT / "bench" / "decks"
# ngspice only warns when a model card names a parameter that the compiled oscillator lacks
IGNORED = re.compile(r"unrecognized parameter|model issue", re.I)
REFERENCE_HZ = 187.5e6
PERIOD = 1 / REFERENCE_HZ
DIVISION = 32
SEGMENTS = 7

# Tuning runs of the oscillator level at the loop's codes: the comparator window in segmented mode at five points,
# its ends and middle in fallback, one segment step, and the two bands next to the loop's band at 0.6 V. The window
# runs from vc_lo's trip on a falling vctrl to vc_hi's on a rising one, as measured at the corner, the farthest the
# loop rests at either end before a tracking step (design review, LR-12); the gains are read at seven points over
# it. After 15 ns each point of the window still reads about 0.1 MHz low, so the run starts one step below the
# window, and the first point lags as the others do (doc/notes, the model bench's cost).
SEGMENTED_POINTS = 5
FALLBACK_POINTS = 3
WINDOW_POINTS = 7
TUNING_DWELL = 15e-9
TABLE_CONTROL = 0.6
# The loop bench's own fit: three points at its codes that span the settling run's excursion of vctrl
CODE_CONTROLS = (0.45, 0.6, 0.75)
# The far band's run of its own solves with KLU, at seven eighths of its CPU; that moved its reading by 10 kHz.
# The run at the loop's codes keeps the sparse solver, because KLU moved its readings by up to 50 kHz and the gain
# at the window's end by 1.6%. A 5 ps step on the far band moved its reading by 0.3 MHz at tt but by 2.3 MHz at
# slow (doc/notes, the model bench's cost).
BAND_OPTIONS = "klu"

# The filter's R and C1 from its admittance over 100 kHz to 10 MHz, where neither its leakage nor the mode
# capacitor's switch shows; C2 seen at vctrl over 1 to 30 MHz, the loop's crossover to ten times the bandwidth.
FILTER_BAND = (1e5, 1e7)
SHUNT_BAND = (1e6, 3e7)

# The pump's charge per cycle (model_charge): two cycles measured at vctrl 0.6 V with the feedback edge 30 ps early,
# in step and 30 ps late, which spans the offsets of the loop's phase step after its first cycles. Where the charge
# balances outside those runs, they are centred again on its estimate, up to CHARGE_TRIES sets in all, with the
# centre kept within CHARGE_REACH, a fifth of the reference period, where the pulses stay apart. The pump bench's
# brackets follow a far balance in the same way (centred).
CHARGE_LEVEL = 0.6
CHARGE_OFFSET = 30e-12
CHARGE_CYCLES = 2
CHARGE_TRIES = 4
CHARGE_REACH = 1e-9

# The divider's restart (bench/decks/divider_restart_tb.sp at 6 GHz): four release phases half an input cycle
# apart, whose earliest first edge plus the first stage's period (two input cycles) is the latest that a release
# can give, within half a cycle
RESTART_RUNS = 4
RESTART_INPUT = 6e9
RESTART_PERIOD_CYCLES = 2

# Bias settling: within 1% of the value over 10 to 12 us
BIAS_FRACTION = 0.01
BIAS_FINAL = 10e-6
BIAS_LEVELS = (0.05, 0.3, 0.6, 0.8, 0.9, 0.95, 0.97, 0.99)


def fill(name, values, target=None):
    """A deck from bench/decks with the named .param values replaced, written into the run folder."""
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in values.items():
        pattern = re.compile(rf"(?m)^(\.param\b.*?\s){re.escape(key)}=\S+")
        if not pattern.search(text):
            raise SimulationError(f"{name}.sp has no .param {key}")
        text = pattern.sub(lambda match: f"{match[1]}{key}={value:.9g}" if isinstance(value, float)
                           else f"{match[1]}{key}={value}", text, count=1)
    path = Path(target or folder()) / f"{name}.sp"
    path.write_text(text)
    return path


def code_bits(band, segments, code=PUMP_CODE):
    bits = {f"band{k}": (band >> k) & 1 for k in range(5)}
    bits.update({f"seg{k}": int(k < segments) for k in range(SEGMENTS)})
    bits.update({f"icp{k}": (code >> k) & 1 for k in range(4)})
    return bits


# Block measurements

def pump():
    """Up and down current tables against vctrl at the loop's code, in both modes."""
    run(fill("model_pump", {f"icp{k}": (PUMP_CODE >> k) & 1 for k in range(4)}))
    tables = {}
    for mode in ("segmented", "fallback"):
        up = read_wrdata(folder() / f"pump_up_{mode}.txt", "v-sweep")
        down = read_wrdata(folder() / f"pump_down_{mode}.txt", "v-sweep")
        if not np.allclose(up["v-sweep"], down["v-sweep"]):
            raise MeasureError("the up and down sweeps of the pump differ in vctrl")
        tables[mode] = measure.pump_table(up["v-sweep"], up["i(vhold)"], -down["i(vhold)"])
        grid, up_current, down_current = tables[mode]
        say(f"pump, {mode}, code {PUMP_CODE}: " + ", ".join(
            f"{v:.1f} V {u * 1e6:.1f}/{d * 1e6:.1f} uA" for v, u, d in zip(grid, up_current, down_current)))
    return tables


def filter_and_loads(band, segments):
    """R and C1 of the lpf cell, C2 seen at vctrl in both modes, and the pole of the fallback segment lines."""
    run(fill("model_filter", code_bits(band, segments)))
    segmented = read_wrdata(folder() / "filter_segmented.txt", "frequency")
    fallback = read_wrdata(folder() / "filter_fallback.txt", "frequency")
    frequencies = segmented["frequency"]

    def admittance(table, source):
        return -(table[f"real(i({source}))"] + 1j * table[f"imag(i({source}))"])

    inside = (frequencies >= FILTER_BAND[0]) & (frequencies <= FILTER_BAND[1])
    r, c1, _ = measure.filter_fit(frequencies[inside], admittance(segmented, "vfilter")[inside])
    c2 = {}
    for mode, table in (("segmented", segmented), ("fallback", fallback)):
        c2[mode], spread = measure.shunt_capacitance(frequencies, admittance(table, "vcontrol"), r, c1, *SHUNT_BAND)
        say(f"C2 seen at vctrl, {mode}: {c2[mode] * 1e15:.1f} fF (spread {spread * 1e15:.1f} fF over "
            f"{SHUNT_BAND[0] / 1e6:.0f} to {SHUNT_BAND[1] / 1e6:.0f} MHz)")
    line = fallback["real(v(xvco.xbank.ctl1))"] + 1j * fallback["imag(v(xvco.xbank.ctl1))"]
    pole = measure.line_pole(frequencies, line)
    say(f"filter: R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.3f} pF; fallback segment line pole "
        + ("beyond 1 GHz" if math.isinf(pole) else f"{pole / 1e6:.0f} MHz"))
    return r, c1, c2, pole


def detector():
    """Buffer delay, detector delay to the pump's switches, the time both switches are on, and the control clock's
    rising edge after the buffered reference's."""
    run(fill("model_pfd", {}))
    wave = read_wrdata(folder() / "pfd_timing.txt")
    half = corner()["vdd"] / 2
    time = wave["time"]
    reference_in, reference, feedback = (crossings(time, wave[name], half) for name in ("v(ref_in)", "v(ref)", "v(fb)"))
    buffer = measure.edge_delay(reference_in, reference)
    up = measure.edge_delay(reference, crossings(time, wave["v(upb)"], half, "fall"))
    down = measure.edge_delay(feedback, crossings(time, wave["v(dn)"], half, "rise"))
    both = overlap(time, wave["v(upb)"], wave["v(dn)"], half, reference[1])
    control = measure.trailing_delay(reference, crossings(time, wave["v(clk_ctl)"], half, "rise"))
    say(f"detector: buffer {buffer * 1e12:.1f} ps, reference to up {up * 1e12:.1f} ps, feedback to down "
        f"{down * 1e12:.1f} ps, overlap {both * 1e12:.1f} ps; clk_ctl {control * 1e12:.1f} ps after the reference")
    return buffer, (up + down) / 2, both, control


def restart():
    """The feedback divider's first fb edge after restart falls at the divider, at its latest, in oscillator cycles
    at 6 GHz: the earliest of RESTART_RUNS release phases spread over one first-stage period, plus that period,
    since div_cml is not restarted and a release can just miss the by2 edge that it waits for. Each hold must
    keep fb and cnt_clk high."""
    vdd = corner()["vdd"]
    text, _ = run(plain_deck(DECKS / "divider_restart_tb.sp", "divider_restart", {"runs": RESTART_RUNS}, None))
    found = measures(text)
    held = [float(value) for value in re.findall(r"(?m)^held_(?:fb|count)\s*=\s*(\S+)", text)]
    if "delay_min_ps" not in found or "delay_max_ps" not in found or len(held) != 2 * RESTART_RUNS:
        raise SimulationError("divider_restart printed no delays, or not a hold of fb and cnt_clk for every run")
    if min(held) < 0.9 * vdd:
        raise MeasureError(f"fb or cnt_clk fell to {min(held):.3f} V while restart held the divider")
    earliest, latest = found["delay_min_ps"] * 1e-12, found["delay_max_ps"] * 1e-12
    if not 0 < latest - earliest < RESTART_PERIOD_CYCLES / RESTART_INPUT:
        raise MeasureError(f"the first fb edges spread {(latest - earliest) * 1e12:.1f} ps over the release phases, "
                           "outside one first-stage period")
    cycles = earliest * RESTART_INPUT + RESTART_PERIOD_CYCLES
    say(f"divider restart: first fb edge {earliest * 1e12:.1f} to {latest * 1e12:.1f} ps after restart falls over "
        f"{RESTART_RUNS} release phases; the model takes the latest as {cycles:.3f} cycles at "
        f"{RESTART_INPUT / 1e9:.0f} GHz")
    return cycles


def centred(charges_at, balance):
    """Charge runs about a centre offset, first in step and then on the balance's estimate while balance raises
    BalanceOutside, up to CHARGE_TRIES sets with the centre within CHARGE_REACH. charges_at(centre) runs one set
    and returns its offsets and charges. Returns balance's result with the last set's offsets and charges."""
    centre = 0.0
    for attempt in range(CHARGE_TRIES):
        offsets, charges = charges_at(centre)
        try:
            return balance(offsets, charges), offsets, charges
        except BalanceOutside as outside:
            if attempt == CHARGE_TRIES - 1 or abs(outside.estimate) > CHARGE_REACH:
                raise
            say(f"  {outside}; runs centred again there")
            centre = round(outside.estimate, 12)


def pump_dynamics(tables):
    """The pump's charge per cycle through the transistor detector with the feedback early, at a centre offset and
    late: the gains of the up and down pulses' extra width over the table's currents around the balance, and the
    offset of balance. The runs start centred in step, and move to the balance's estimate while it lies outside."""
    grid, up, down = tables["segmented"]
    level = CHARGE_LEVEL

    def charges_at(centre):
        offsets = (centre - CHARGE_OFFSET, centre, centre + CHARGE_OFFSET)
        values = {f"icp{k}": (PUMP_CODE >> k) & 1 for k in range(4)}
        values.update(level=level, offset=offsets[0], centre=centre, late=offsets[2], cycles=CHARGE_CYCLES)
        text, _ = run(fill("model_charge", values))
        found = measures(text)
        names = ("charge_early", "charge_zero", "charge_late")
        missing = [name for name in names if name not in found]
        if missing:
            raise SimulationError(f"model_charge printed no {', '.join(missing)}")
        charges = [found[name] / CHARGE_CYCLES for name in names]
        say(f"pump charge a cycle at {level} V: " + ", ".join(f"{o * 1e12:+.0f} ps {q * 1e15:+.2f} fC" for o, q in
            zip(offsets, charges)))
        return offsets, charges

    def balance(offsets, charges):
        return measure.pump_charge(offsets, charges, float(np.interp(level, grid, up)),
                                   float(np.interp(level, grid, down)))

    (up_gain, down_gain, offset), _, _ = centred(charges_at, balance)
    say(f"  gains over the table up {up_gain:.3f}, down {down_gain:.3f}, balance {offset * 1e12:+.2f} ps")
    return up_gain, down_gain, offset


def charge_current(table, vctrl, up_gain, down_gain):
    """The pump's gain at vctrl for the loop's equations: the table's up and down currents (grid, up, down of one
    mode), each scaled by its pulse's charge per unit offset over the table (pump_dynamics), averaged."""
    grid, up, down = table
    return float(np.interp(vctrl, grid, up) * up_gain + np.interp(vctrl, grid, down) * down_gain) / 2


def bias():
    """The pump's bias current after a supply ramp from 0: its settling time and a pwl of it."""
    run(fill("model_bias", {}))
    wave = read_wrdata(folder() / "bias_settling.txt")
    time, current = wave["time"], np.abs(wave["i(v.xcp.vsense)"])
    settled, final = measure.settling(time, current, BIAS_FRACTION, BIAS_FINAL)
    vco_settled, _ = measure.settling(time, np.abs(wave["i(v.xvco.vsense)"]), BIAS_FRACTION, BIAS_FINAL)
    times = [0.0] + [float(time[np.argmax(current >= level * final)]) for level in BIAS_LEVELS]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the pump's bias current does not rise through its levels in order")
    times.append(max(settled, times[-1]) * 1.1)
    shares = [0.0] + list(BIAS_LEVELS) + [1.0]
    say(f"bias: ib_cp {final * 1e6:.2f} uA, within 1% from {settled * 1e6:.3f} us, ib_vco from "
        f"{vco_settled * 1e6:.3f} us after the ramp starts")
    return settled, times, shares


def comparators():
    """The window comparators' thresholds (the middle of each hysteresis loop), their mean hysteresis and the
    window that the loop can rest in: from vc_lo's trip on a falling vctrl to vc_hi's on a rising one; and the
    four trips by name."""
    run(fill("model_vcomp", {}))
    half = corner()["vdd"] / 2
    rising = read_wrdata(folder() / "vcomp_rising.txt", "v-sweep")
    falling = read_wrdata(folder() / "vcomp_falling.txt", "v-sweep")
    high_on = measure.trip(rising["v-sweep"], rising["v(vc_hi)"], half, "rise")
    high_off = measure.trip(falling["v-sweep"], falling["v(vc_hi)"], half, "fall")
    low_off = measure.trip(rising["v-sweep"], rising["v(vc_lo)"], half, "fall")
    low_on = measure.trip(falling["v-sweep"], falling["v(vc_lo)"], half, "rise")
    if not (low_on < low_off < high_off < high_on):
        raise MeasureError(f"the comparators' trip points are out of order: vc_lo {low_on:.4f}/{low_off:.4f} V, "
                           f"vc_hi {high_off:.4f}/{high_on:.4f} V")
    say(f"comparators: vc_hi {high_off:.4f} to {high_on:.4f} V, vc_lo {low_on:.4f} to {low_off:.4f} V")
    trips = {"low_on": low_on, "low_off": low_off, "high_off": high_off, "high_on": high_on}
    return (high_on + high_off) / 2, (low_on + low_off) / 2, ((high_on - high_off) + (low_off - low_on)) / 2, \
        (low_on, high_on), trips


def window_controls(window, count):
    """count control voltages evenly over the window's ends, rounded to 0.1 mV so the decks read them exactly."""
    low, high = window
    if not low < TABLE_CONTROL < high:
        raise MeasureError(f"the comparator window {low:.4f} to {high:.4f} V does not hold {TABLE_CONTROL} V")
    return tuple(float(value) for value in np.round(np.linspace(low, high, count), 4))


def filter_operating_points():
    """From the filter run's operating points: the bank's taps and the preset's level, as fractions of the
    supply, and the preset's resistance."""
    values = measures(Path(folder() / "model_filter.log").read_text())
    try:
        supply = values["supply_level"]
        found = (values["tap_low"] / supply, values["tap_high"] / supply, values["preset_volts"] / supply,
                 values["preset_resistance"])
    except KeyError as missing:
        raise SimulationError(f"model_filter printed no {missing}") from None
    if not found[3] > 0:
        raise MeasureError(f"the preset's resistance reads {found[3]:.3g} ohm")
    return found


def neighbours(band):
    """The band next to band that differs from it in bit 0 alone, and the other next band (None beyond the table).
    A step of bit 0 settles within the oscillator's BIT_DWELL, but the other neighbour's step turns off a larger
    bit, so that band runs on its own from its operating point."""
    near = band ^ 1
    far = band - 1 if near == band + 1 else band + 1
    return near, far if 0 <= far <= 31 else None


def tuning(band, segments, window, full=True):
    """Transistor runs of the oscillator level at the loop's codes over the comparator window (low, high), and the
    model's tuning fitted to them. Without full, one run at the loop's codes alone, segmented, whose tuning holds
    at those codes only."""
    vdd = corner()["vdd"]
    if not full:
        codes = [(band, segments, control, False) for control in CODE_CONTROLS]
        points = [(*point, value) for point, value in zip(codes, oscillator.settled(vdd, codes, "tuning"))]
        low, high, _, _ = filter_operating_points()
        fit = measure.code_tuning(points, band, segments, vdd, low, high)
        for point in points:
            say(f"  fit at band {band}, {segments} segments, {point[2]:.2f} V: "
                f"{(fit.frequency(*point[:4]) - point[4]) / 1e6:+.3f} MHz")
        return fit, {}, points, np.array(window_controls(window, WINDOW_POINTS))
    segmented_controls = window_controls(window, SEGMENTED_POINTS)
    fallback_controls = window_controls(window, FALLBACK_POINTS)
    gain_controls = np.array(window_controls(window, WINDOW_POINTS))
    other = segments - 1 if segments else segments + 1
    near, far = neighbours(band)
    # three runs side by side: the loop's codes over the window, then the neighbouring segment count; fallback, led
    # from that count's control as it would follow it in one run, then the band next in bit 0; and the other
    # neighbouring band on its own. The band next in bit 0 read 2.5 MHz lower at tt in a run of its own from the
    # operating point than after the step of bit 0 (scratch run v_model, 2026-12-26), so it keeps its step.
    codes = [(band, segments, v, False) for v in segmented_controls] + [(band, other, TABLE_CONTROL, False)]
    runs = [(codes, "tuning", TUNING_DWELL, segmented_controls[1] - segmented_controls[0]),
            ([(band, segments, v, True) for v in fallback_controls] + [(near, segments, TABLE_CONTROL, False)],
             "tuning_fallback", TUNING_DWELL, fallback_controls[0] - TABLE_CONTROL)]
    if far is not None:
        runs.append(([(far, segments, TABLE_CONTROL, False)], "tuning_band", TUNING_DWELL, 0.0,
                     oscillator.STEP, BAND_OPTIONS))
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        found = list(pool.map(lambda item: oscillator.settled(vdd, *item), runs))
    points = [(*point, value) for run_points, values in zip((item[0] for item in runs), found)
              for point, value in zip(run_points, values)]
    for point in points:
        say(f"oscillator band {point[0]}, {point[1]} segments, {point[2]:.2f} V"
            f"{' fallback' if point[3] else ''}: {point[4] / 1e9:.5f} GHz")
    low, high, _, _ = filter_operating_points()
    fit = measure.tuning_fit(points, band, vdd, low, high)
    for point in points:
        say(f"  fit at band {point[0]}, {point[1]} segments, {point[2]:.2f} V{' fallback' if point[3] else ''}: "
            f"{(fit.frequency(*point[:4]) - point[4]) / 1e6:+.3f} MHz")
    say(f"tuning fit: {fit.cap_band * 100:.3f}% a band, segment {fit.cap_segment:.5f}, tracking {fit.cap_track:.5f}, "
        f"shapes {fit.square:.3f} and {fit.segment_square:.3f}; taps {low:.3f} and {high:.3f} of the supply")
    gains = {}
    for mode, controls, fallback in (("segmented", segmented_controls, False), ("fallback", fallback_controls, True)):
        found = [point[4] for point in points if point[0] == band and point[1] == segments and point[3] == fallback]
        if not found:
            continue
        gains[mode] = measure.gain_curve(controls, found, gain_controls)
        say(f"Kvco {mode}: " + ", ".join(f"{g / 1e6:.1f}" for g in gains[mode]) + " MHz/V at "
            + ", ".join(f"{v:.3f}" for v in gain_controls) + " V")
    return fit, gains, points, gain_controls


def measure_blocks(band, segments, full=True):
    """Every block measurement the model takes, at this corner: a dict of pll_model parameters, and the pieces
    that the loop's equations use. Without full, the oscillator is measured at these codes alone (see tuning)."""
    vdd = corner()["vdd"]
    # the oscillator's runs, the longest, go beside the other blocks' decks once the window and the filter's taps
    # that they need are read
    r, c1, c2, pole = filter_and_loads(band, segments)
    high, low, hysteresis, window, _ = comparators()
    with ThreadPoolExecutor(max_workers=1) as pool:
        oscillator_runs = pool.submit(tuning, band, segments, window, full)
        tables = pump()
        buffer, delay, both, control = detector()
        up_gain, down_gain, balance = pump_dynamics(tables)
        settled, times, shares = bias()
        _, _, preset_level, preset_resistance = filter_operating_points()
        say(f"preset: {preset_level:.4f} of the supply through {preset_resistance / 1e3:.2f} kOhm")
        # the divider's restart only in the full set: the loop bench's model runs never restart it
        restart_cycles = restart() if full else None
        fit, gains, points, gain_controls = oscillator_runs.result()

    parameters = fit.parameters()
    parameters.update(r=r, c1=c1, c2_segmented=c2["segmented"], c2_fallback=c2["fallback"], pfd_delay=delay,
                      overlap=both, buffer_delay=buffer, preset_level=preset_level,
                      preset_resistance=preset_resistance, vc_high=high, vc_low=low,
                      hysteresis=hysteresis, pump_up_gain=up_gain, pump_down_gain=down_gain, balance=balance,
                      control_delay=control)
    if full:
        parameters["restart_cycles"] = restart_cycles
    for mode, prefix in (("segmented", ""), ("fallback", "f")):
        grid, up, down = tables[mode]
        model_grid = np.round(np.arange(0.1, 1.101, 0.1), 6)
        if not np.allclose(grid, model_grid):
            raise MeasureError("the pump table is not on the model's 0.1 to 1.1 V grid")
        parameters.update({f"{prefix}up{k}": float(value) for k, value in enumerate(up)})
        parameters.update({f"{prefix}dn{k}": float(value) for k, value in enumerate(down)})
    parameters.update({f"bias_t{k}": float(value) for k, value in enumerate(times)})
    parameters.update({f"bias_i{k}": float(value) for k, value in enumerate(shares)})
    pieces = {"tables": tables, "r": r, "c1": c1, "c2": c2, "pole": pole, "delay": delay, "fit": fit, "gains": gains,
              "bias_settled": settled, "vdd": vdd, "points": points, "up_gain": up_gain, "down_gain": down_gain,
              "window": gain_controls}
    return parameters, pieces


def write_measured(parameters, target):
    """measured.spice: pll_measured (the bias as measured from the supply ramp) and pll_settled (bias settled from
    time 0), both pll_model with this corner's parameters."""
    ports = ("ref_in fb cnt_clk clk_ctl vctrl vc_hi vc_lo band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 "
             "seg5 seg6 fallback slew startup icp0 icp1 icp2 icp3 preset pfd_en restart detune vdd vss")
    words = [f"{name}={value:.9g}" if isinstance(value, float) else f"{name}={value}"
             for name, value in sorted(parameters.items())]
    lines = [f"* pll_model with the parameters measured by the model bench at corner {corner()['name']}"]
    for name, settled in (("pll_measured", False), ("pll_settled", True)):
        extra = " ".join(f"bias_t{k}={k * 1e-9:.3g} bias_i{k}=1" for k in range(10)) if settled else ""
        lines += [f".subckt {name} {ports} phase0=0.3 edge_step=0.5p",
                  f"Xmodel {ports} pll_model phase0={{phase0}} edge_step={{edge_step}}"]
        body = words if not settled else [word for word in words if not word.startswith("bias_")]
        body += extra.split()
        for start in range(0, len(body), 8):
            lines.append("+ " + " ".join(body[start:start + 8]))
        lines.append(".ends")
    path = Path(target) / "measured.spice"
    path.write_text("\n".join(lines) + "\n")
    return path



# Phase step from a state, for the loop bench

def phase_step(parameters, band, segments, vctrl=None, step=50e-12, after=1.0e-6, start=30e-9, name="model_step"):
    """The model released from preset at the given codes, with the reference edge at the detector leading a
    feedback edge by step. parameters are pll_model's (from measure_blocks at this corner); preset holds vctrl at
    the lpf cell's measured preset level, or at vctrl (V) if given. Returns the reference edge times after the
    release less the release time, and the offsets (feedback minus reference) at them."""
    work = folder() / name
    work.mkdir(parents=True, exist_ok=True)
    osdi(work)
    if vctrl is not None:
        parameters = {**parameters, "preset_level": vctrl / corner()["vdd"]}
    write_measured(parameters, work)
    bits = code_bits(band, segments)
    values = {key: bits[key] for key in bits if not key.startswith("icp")}
    values.update(vdd=corner()["vdd"], step=step, after=after, start=start)
    path = fill("model_step", values, work)
    text, cpu = run(path, minutes=10)
    if IGNORED.search(text):
        raise SimulationError(f"{name}: ngspice ignored a model parameter; see {path.with_suffix('.log')}")
    plan = measures(text)
    if "release" not in plan:
        raise SimulationError(f"{name} printed no release time")
    wave = read_wrdata(work / "model_step.txt")
    half = corner()["vdd"] / 2
    reference = crossings(wave["time"], wave["v(xloop.xmodel.ref)"], half)
    feedback = crossings(wave["time"], wave["v(fb)"], half)
    times, offsets = step_offsets(reference, feedback, plan["release"])
    check_step(offsets[0], step, 5e-12)
    say(f"{name}: {len(wave['time'])} steps, {cpu:.1f} s CPU, first offset {offsets[0] * 1e12:.2f} ps, last "
        f"{offsets[-1] * 1e12:.2f} ps, vctrl at the end {wave['v(vctrl)'][-1]:.4f} V")
    return times - plan["release"], offsets
