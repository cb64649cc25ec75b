"""Oscillator tuning over bands, segment codes and the control window, on the real bias, divider and buffer."""

import csv
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench.ngspice import ROOT, SimulationError, corner, deck, environment, figure, folder, guarded, level, run, say
from bench.ngspice import measures
from bench.oscillator import TANK_LOADS
from bench.oxide import VCO
from meas.oxide import devices, least_margin, nodes, peaks, subcircuits, worst_over
from meas.tuning import (PeakOutsideSweep, band_overlap, code_overlap, gain_at, nearest_code, peak_gain_control,
                         settled_frequency)
from meas.wave import MeasureError, read_wrdata

BANDS = 32
CODES = 8
# The band ends, the range and the code overlap are read at the comparator window's inner trips measured at the
# corner (vc_lo's on a rising vctrl, vc_hi's on a falling one), the narrowest window that the loop holds without a
# tracking step, so range and overlap are taken at their least (design review, LR-12)
CENTRE = 0.6
GAIN_SWEEP = (0.35, 0.42, 0.5, 0.6, 0.7, 0.78, 0.85)
GAIN_CODE = 4
FALLBACK_SWEEP = (0.55, 0.65)
TARGET = 6.0e9

# Each case runs from its own operating point. The swing is within 2% of its final value by 1.4 ns, and from there
# to 2.6 ns (six or more periods) the frequency reads within 0.5 MHz of the 1.4 to 3.2 ns reading (doc/notes, the
# vco bench's cost).
STOP = 2.6e-9
SETTLED = 1.4e-9
LEAST_EDGES = 6
STEP = 3.3e-12
# decks side by side: the cases are runs of their own from their operating points, so more decks cost no more CPU
WORKERS = 4

# Oxide stress and the tail's margin over saturation (design review, LR-4 and LR-3), read over the settled part of
# the band-end runs of band 0 (every switch on), 15 and 16 (the MSB's step) and 31 (every switch off): every
# thin-oxide device of the oscillator level, and the core's PMOS tail, whose Vds less its saturation voltage
# (PSP's vdss) is the margin; since the core is regulated the tail is the regulator's pass device, in triode by
# design, and the margin says how far
STRESS_BANDS = (0, 15, 16, 31)
TAIL = "@n.xvco.xcore.xmpt.nsg13_lv_pmos"
TAIL_VECTORS = (f"{TAIL}[vds]", f"{TAIL}[vdss]")

# Varactor gate bias against the replica's tap, and the segment taps, at the operating point
BIAS = {"vgate_t68_v": "v(xvco.xbank.vgate) - v(xvco.xbank.t68)", "tap_high_v": "v(xvco.xbank.tap_hi)",
        "tap_low_v": "v(xvco.xbank.tap_lo)"}

# Bench side of the block: code and control sources with their source resistance, and the loop filter's C2.
SOURCES = """
Vsupply vdd 0 {vdd}
.param band=16 segments=4 control=0.6 follow=0
""" + "\n".join(
    f"Vband{bit} band{bit}_source 0 {{vdd * (floor(band / {2 ** bit}) - 2 * floor(band / {2 ** (bit + 1)}))}}\n"
    f"Rband{bit} band{bit}_source band{bit} 1k" for bit in range(5)) + "\n" + "\n".join(
    f"Vseg{bit} seg{bit}_source 0 {{segments > {bit} ? vdd : 0}}\n"
    f"Rseg{bit} seg{bit}_source seg{bit} 1k" for bit in range(7)) + """
Vfallback fallback_source 0 {follow * vdd}
Rfallback fallback_source fallback 1k
Vslew slew 0 0
Vstartup startup 0 0
Vtune tune 0 {control}
Rtune tune vctrl 30k
XCtune vctrl 0 cap_cmim w=15.3u l=15.3u m=1
"""

CIRCUIT = """
Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias
XMload_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xvco outp outn vctrl band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6 fallback slew startup ib_vco ib_bank vdd 0 vco

""" + TANK_LOADS + """

* start from a small imbalance
.ic v(outp)=0.515 v(outn)=0.485
.options method=trap
"""


def stressed_devices():
    """Every thin-oxide device of the oscillator level, from the cells' netlist of this run and our level."""
    text = Path(environment("SIGNOFF_NETLIST")).read_text() + level("spice/vco.spice").read_text()
    return devices(subcircuits(text), "vco", VCO, "xvco")


def case_sources(vdd, band, segments, control, follow):
    """alter lines that set the code and control sources to one case. A reset (after alterparam) would parse the
    netlist again for every case, and after it the saved device vectors of the tail kept their operating-point
    values through the transient."""
    lines = [f"alter vband{bit} dc = {vdd * ((band >> bit) & 1):g}" for bit in range(5)]
    lines += [f"alter vseg{bit} dc = {vdd * (segments > bit):g}" for bit in range(7)]
    return lines + [f"alter vfallback dc = {vdd * follow:g}", f"alter vtune dc = {control:g}"]


def batch_deck(name, cases, stressed=(), vectors=()):
    """One deck that runs each case in turn and writes its tank waveform, and for the stressed cases the
    vectors given too."""
    vdd = corner()["vdd"]
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set num_threads=1"]
    if vectors:
        lines.append("save all " + " ".join(TAIL_VECTORS))
    for index, (band, segments, control, follow) in enumerate(cases):
        lines += case_sources(vdd, band, segments, control, follow)
        lines += [f"tran {STEP:.4g} {STOP:.4g} 0 {STEP:.4g}", f"wrdata {name}_{index}.txt v(outp) v(outn)"]
        if (band, segments, control, follow) in stressed:
            lines.append(f"wrdata {name}_{index}_stress.txt {' '.join(vectors)}")
        lines.append("destroy all")
    lines.append(".endc")
    return deck(name, SOURCES + CIRCUIT + "\n".join(lines), includes=("spice/coil.spice", "spice/vco.spice"))


def stress(path, found):
    """Oxide peaks ({pair: (volts, device)}) and the tail's least margin over saturation (V), over the settled
    part of one stressed run."""
    wave = read_wrdata(path)
    missing = [vector for vector in TAIL_VECTORS if vector.lower() not in wave]
    if missing:
        raise MeasureError(f"{path.name} has no {', '.join(missing)}")
    margin = least_margin(wave["time"], wave[TAIL_VECTORS[0].lower()], wave[TAIL_VECTORS[1].lower()], SETTLED)
    settled = wave["time"] >= SETTLED
    return peaks(found, {name: values[settled] for name, values in wave.items()}), margin


def simulate(cases, name, stressed=()):
    """Frequencies of every case, keyed by case, from WORKERS decks run side by side; the oxide peaks and the tail's
    margin of the stressed cases, keyed by case; and the runs' CPU seconds."""
    cases = list(dict.fromkeys(cases))
    found = stressed_devices() if stressed else []
    vectors = nodes(found) + list(TAIL_VECTORS) if stressed else []
    shares = [cases[worker::WORKERS] for worker in range(WORKERS)]
    paths = [batch_deck(f"{name}{worker}", share, stressed, vectors) for worker, share in enumerate(shares) if share]
    with ThreadPoolExecutor(WORKERS) as pool:
        cpu = sum(seconds for _, seconds in pool.map(run, paths))
    say(f"{name}: {len(cases)} runs, {cpu:.0f} s of CPU")
    results, stresses = {}, {}
    for worker, share in enumerate(shares):
        for index, case in enumerate(share):
            label = f"band {case[0]}, {case[1]} segments, {case[2]} V, fallback {case[3]}"
            wave = read_wrdata(folder() / f"{name}{worker}_{index}.txt")
            try:
                results[case] = settled_frequency(wave["time"], wave["v(outp)"], wave["v(outn)"], SETTLED,
                                                  least_edges=LEAST_EDGES)
                if case in stressed:
                    stresses[case] = stress(folder() / f"{name}{worker}_{index}_stress.txt", found)
            except MeasureError as problem:
                raise MeasureError(f"{label}: {problem}")
    if set(stresses) != set(stressed):
        raise SimulationError(f"{name}: stressed cases {sorted(set(stressed) - set(stresses))} were not run")
    return results, stresses, cpu


def bias_point(band):
    """The BIAS voltages (V) at the operating point of one band with the gain code at the centre, and its CPU."""
    lines = [".control", "set num_threads=1", f"alterparam band={band}", f"alterparam segments={GAIN_CODE}",
             f"alterparam control={CENTRE}", "alterparam follow=0", "reset", "op"]
    lines += [f"let {name} = {expression}" for name, expression in BIAS.items()]
    lines += ["print " + " ".join(BIAS), ".endc"]
    path = deck("bias", SOURCES + CIRCUIT + "\n".join(lines), includes=("spice/coil.spice", "spice/vco.spice"))
    text, cpu = run(path)
    found = measures(text)
    missing = [name for name in BIAS if name not in found]
    if missing:
        raise MeasureError(f"bias.log has no {', '.join(missing)}")
    say(f"bias at band {band}, {GAIN_CODE} segments, {CENTRE} V: {cpu:.1f} s of CPU")
    return {name: found[name] for name in BIAS}, cpu


def report_stress(stresses):
    """Each stressed case's figures, then the worst oxide pair voltages and the least tail margin as figures."""
    for case in sorted(stresses):
        found, margin = stresses[case]
        say(f"stress at band {case[0]}, {case[1]} segments, {case[2]} V: tail margin {margin:.3f} V, " + ", ".join(
            f"{pair} {volts:.3f} V ({device})" for pair, (volts, device) in found.items()))
    worst, (margin, case) = worst_over(stresses)
    for pair, name in (("gs", "oxide_vgs_max"), ("gd", "oxide_vgd_max"), ("ds", "oxide_vds_max"),
                       ("gb", "oxide_vgb_max")):
        volts, device, where = worst[pair]
        say(f"{name}: {device} at band {where[0]}, {where[1]} segments")
        figure(name, volts)
    say(f"tail_margin_v: least at band {case[0]}, {case[1]} segments, {case[2]} V")
    figure("tail_margin_v", margin)


def inner_window():
    """The comparators' inner trips at this corner, to the millivolt: vc_lo's on a rising vctrl, vc_hi's on a
    falling one."""
    from bench.blocks import comparators  # here, since bench.blocks imports bench.codes, which imports this module
    _, _, _, _, trips = comparators()
    window = (round(trips["low_off"], 3), round(trips["high_off"], 3))
    if not window[0] < CENTRE < window[1]:
        raise SimulationError(f"the comparator window {window[0]} to {window[1]} V does not hold {CENTRE} V")
    say(f"window: {window[0]:.3f} to {window[1]:.3f} V, the comparators' inner trips")
    figure("window_low_v", window[0])
    figure("window_high_v", window[1])
    return window


def main():
    settings = corner()
    say(f"corner {settings['name']}: {settings['vdd']} V, {settings['temp']} C, coil Q {settings['coil_q']}")
    table = {}
    window = inner_window()

    # Band ends
    ends = [(band, 0, window[0], 0) for band in range(BANDS)] + [(band, CODES - 1, window[1], 0) for band in range(BANDS)]
    frequencies, stresses, cpu = simulate(ends, "ends", [case for case in ends if case[0] in STRESS_BANDS])
    table.update(frequencies)
    lowest = [table[(band, 0, window[0], 0)] for band in range(BANDS)]
    highest = [table[(band, CODES - 1, window[1], 0)] for band in range(BANDS)]
    overlap, worst_band = band_overlap(lowest, highest)
    say(f"least overlap between bands {worst_band} and {worst_band + 1}")

    # Codes, gain and fallback in the band nearest the target
    middle = min(range(BANDS), key=lambda band: abs((lowest[band] + highest[band]) / 2 - TARGET))
    neighbour = middle - 1 if TARGET < (lowest[middle] + highest[middle]) / 2 else middle + 1
    neighbour = min(max(neighbour, 0), BANDS - 1)
    detail = [(middle, code, control, 0) for code in range(CODES) for control in (window[0], CENTRE, window[1])]
    detail += [(middle, GAIN_CODE, control, 0) for control in GAIN_SWEEP]
    detail += [(middle, GAIN_CODE, control, 1) for control in FALLBACK_SWEEP]
    detail += [(neighbour, code, CENTRE, 0) for code in range(CODES)]
    found, _, seconds = simulate(detail, "detail")
    table.update(found)
    cpu += seconds

    sweep = [table[(middle, GAIN_CODE, control, 0)] for control in GAIN_SWEEP]
    # a gain peak outside the sweep is a result, so it withholds only its own figure
    try:
        peak = peak_gain_control(GAIN_SWEEP, sweep)
    except PeakOutsideSweep as problem:
        peak = None
        say(f"peak_gain_vctrl withheld: {problem}")
    kvco = gain_at(GAIN_SWEEP, sweep, CENTRE)
    fallback = [table[(middle, GAIN_CODE, control, 1)] for control in FALLBACK_SWEEP]
    fallback_kvco = (fallback[1] - fallback[0]) / (FALLBACK_SWEEP[1] - FALLBACK_SWEEP[0])
    ratio, worst_code = code_overlap([table[(middle, code, window[0], 0)] for code in range(CODES)],
                                     [table[(middle, code, window[1], 0)] for code in range(CODES)],
                                     [table[(middle, code, CENTRE, 0)] for code in range(CODES)])
    say(f"band {middle}: least code overlap at {worst_code} segments")
    centred = {(band, code): table[(band, code, CENTRE, 0)] for band in (middle, neighbour) for code in range(CODES)}
    band, segments = nearest_code(centred, TARGET)
    say(f"6 GHz nearest {CENTRE} V: band {band}, {segments} segments, {centred[(band, segments)] / 1e9:.4f} GHz")

    with open(folder() / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "segments", "vctrl", "fallback", "frequency_hz"])
        for key in sorted(table):
            writer.writerow([*key, f"{table[key]:.6e}"])

    window = [value for (_, _, control, follow), value in table.items()
              if follow == 0 and window[0] <= control <= window[1]]
    figure("fmin_ghz", min(window) / 1e9)
    figure("fmax_ghz", max(window) / 1e9)
    figure("overlap_pct", overlap)
    if peak is not None:
        figure("peak_gain_vctrl", peak)
    figure("code_overlap", ratio)
    figure("kvco_mhz_v", kvco / 1e6)
    figure("fallback_kvco_mhz_v", fallback_kvco / 1e6)
    figure("band_at_6ghz", band)
    figure("seg_at_6ghz", segments)
    voltages, seconds = bias_point(middle)
    cpu += seconds
    for name, volts in voltages.items():
        figure(name, volts)
    report_stress(stresses)

    # The divider's own range search lives with the divider.
    if not (ROOT / "bench" / "divrange.py").is_file():
        raise SimulationError("divider range not measured: bench/divrange.py is missing")
    from bench import divrange
    report = {}
    divider_low, divider_high = divrange.measure(report)
    figure("div_fmin_ghz", divider_low)
    figure("div_fmax_ghz", divider_high)
    figure("cpu_s", cpu + report["cpu_s"])


if __name__ == "__main__":
    guarded(main, "vco")
