"""Closed-loop bench: the PLL from preset codes with a 50 ps phase step, run until settled and held."""

import argparse
import re
import resource

import numpy as np

from bench.ngspice import SimulationError, corner, environment, figure, folder, guarded, level, run, say
from meas import loop as measure
from meas.wave import crossings, frequency, read_wrdata

LEAVES = ("vco_core", "vco_bank", "div_cml", "cml2cmos", "tspc_div2", "pfd", "cp", "lpf", "bias", "outbuf", "vcomp",
          "refbuf")
LEVELS = ("spice/coil.spice", "spice/vco.spice", "spice/divider.spice", "spice/pll.spice")

# Band and segment count at 6.000 GHz nearest vctrl 0.6 V, by corner. At typical, short transistor runs of the
# oscillator level with the bias block, div_cml and outbuf on the tank gave 6.0014 GHz for band 16 with 6
# segments high and 5.9934 GHz with 5. The whole transistor loop on 6 segments locked at vctrl 0.42 V, about
# 6 MHz faster than those runs, so typical takes 5. Slow and fast take the vco bench's band_at_6ghz and
# seg_at_6ghz at those corners (16, 0 and 20, 4), less the same one segment where there is one to take.
CODES = {"tt": (16, 5), "slow": (16, 0), "fast": (20, 3)}
PUMP_CODE = 8

REFERENCE_HZ = 187.5e6
PERIOD = 1 / REFERENCE_HZ
EDGE = 50e-12
SOURCE_OHMS = 50
LOAD = 100e-15
PHASE_STEP = 50e-12
TMAX = 3.3e-12

# Start-up before the release, settling after it, and the hold over which the figures are taken
# The behavioural loop settles within 5 ps in 0.4 to 0.6 us, and the transistor loop within 5 ps of its final
# offset in 0.82 to 0.86 us. At 3 ms a step, as some transistor runs cost, 1 us would take nearly 30 minutes.
START = 100e-9
SETTLE = 0.9e-6
HOLD_CYCLES = 10
SETTLED_BAND = 5e-12


def chosen(argument):
    """Leaves to simulate as behavioural views, from 'all', 'none' or a comma-separated list."""
    if argument in ("", "none"):
        return []
    if argument == "all":
        return list(LEAVES)
    names = [name.strip() for name in argument.split(",") if name.strip()]
    unknown = [name for name in names if name not in LEAVES]
    if unknown:
        raise SystemExit(f"unknown leaves: {', '.join(unknown)}; choose from {', '.join(LEAVES)}")
    if ("vco_core" in names) != ("vco_bank" in names):
        raise SystemExit("vco_core and vco_bank are behavioural together: the phase integrator sits in vco_bank_behav")
    return names


def ports(text, name):
    """Port names of subcircuit name in a netlist text, parameters left out."""
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise SimulationError(f"no .subckt {name}")
    return [word for word in match[1].replace("\n+", " ").split() if "=" not in word]


def without(text, names):
    """A netlist text with the named subcircuits taken out."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in names:
            skipping = True
        elif skipping and words and words[0].lower() == ".ends":
            skipping = False
            continue
        if not skipping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def cells(behavioural):
    """The transistor leaves from the sign-off netlist and the behavioural views, as one file in the run folder."""
    transistors = [name for name in LEAVES if name not in behavioural]
    text = ""
    if transistors:
        text = open(environment("SIGNOFF_NETLIST")).read()
        missing = [name for name in transistors if not re.search(rf"(?im)^\.subckt\s+{name}\s", text)]
        if missing:
            raise SimulationError(f"no transistor netlist for {', '.join(missing)}")
        text = without(text, set(behavioural))
    parts = [text]
    for name in behavioural:
        view = level(f"behav/{name}.spice").read_text()
        pins = " ".join(ports(view, f"{name}_behav"))
        parts += [view, f".subckt {name} {pins}\nXview {pins} {name}_behav\n.ends\n"]
    path = folder() / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def preset_codes():
    """The preset band and segment count of this corner."""
    name = corner()["name"]
    if name not in CODES:
        raise SimulationError(f"no preset codes for corner {name}")
    return CODES[name]


def deck(name, cell_file, vdd, delay, release, stop, enable):
    """A loop deck. With enable false the detector stays reset and preset stays on for the whole run."""
    band, segments = preset_codes()
    bits = {f"band{k}": (band >> k) & 1 for k in range(5)}
    bits.update({f"seg{k}": int(k < segments) for k in range(7)})
    bits.update({f"icp{k}": (PUMP_CODE >> k) & 1 for k in range(4)})
    bits["fallback"] = 0
    codes = "\n".join(f"V{net} {net} 0 {vdd * bit:g}" for net, bit in bits.items())
    if enable:
        preset = f"pwl(0 {vdd} {release:.6e} {vdd} {release + 100e-12:.6e} 0)"
        detector = f"pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {vdd})"
    else:
        preset, detector = f"dc {vdd}", "dc 0"
    includes = [environment("SIGNOFF_HEADER"), str(cell_file)] + [str(level(part)) for part in LEVELS]
    text = f"""* {name}
{chr(10).join(f'.include "{path}"' for path in includes)}
.options method=trap

* supply, reference and controls
Vsupply vdd 0 {vdd}
Vreference reference 0 pulse(0 {vdd} {delay:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.9e})
Rreference reference ref_in {SOURCE_OHMS}
Vpreset preset 0 {preset}
Vpfd_en pfd_en 0 {detector}
{codes}

* loads
Cload_p clk_out_p 0 {LOAD}
Cload_n clk_out_n 0 {LOAD}

Xpll ref_in clk_out_p clk_out_n fb cnt_clk clk_ctl vctrl vc_hi vc_lo band0 band1 band2 band3 band4 seg0 seg1
+ seg2 seg3 seg4 seg5 seg6 fallback icp0 icp1 icp2 icp3 preset pfd_en vdd 0 pll

.save v(xpll.ref) v(fb) v(vctrl) i(vsupply)
.tran 1p {stop:.6e} 0 {TMAX}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.txt v(xpll.ref) v(fb) v(vctrl) i(vsupply)
.endc
.end
"""
    path = folder() / f"{name}.sp"
    path.write_text(text)
    return path


def edges(data, vector, vdd):
    return crossings(data["time"], data[vector], vdd / 2, "rise")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="none", help="'all', 'none' or leaves separated by commas")
    arguments = parser.parse_args()
    behavioural = chosen(arguments.behavioural)
    vdd = corner()["vdd"]
    say(f"loop at {corner()['name']}, band and segments {preset_codes()}, behavioural: {', '.join(behavioural) or 'none'}")
    cell_file = cells(behavioural)

    # start-up run with the detector held reset
    first_delay = 1e-9
    path = deck("loop_start", cell_file, vdd, first_delay, 0, START + 2.2 * PERIOD, False)
    _, cpu = run(path)
    data = read_wrdata(folder() / "loop_start.txt")
    say(f"start-up run: {len(data['time'])} steps, {cpu:.1f} s CPU, {cpu / len(data['time']) * 1e3:.3f} ms a step")
    feedback = edges(data, "v(fb)", vdd)
    running = feedback[feedback > START / 2]
    say(f"free-running oscillator before the release: {32 * frequency(running) / 1e9:.5f} GHz")
    target, release = measure.release_plan(feedback, START, PERIOD, PHASE_STEP)
    delay = measure.reference_delay(first_delay, edges(data, "v(xpll.ref)", vdd), target - PHASE_STEP, PERIOD)
    say(f"release at {release * 1e9:.4f} ns, reference source delay {delay * 1e12:.2f} ps, "
        f"feedback edge at {target * 1e9:.4f} ns")
    (folder() / "release.txt").write_text(f"{release:.9e}\n")

    # closed loop from the release
    stop = release + SETTLE + (HOLD_CYCLES + 0.5) * PERIOD
    path = deck("loop", cell_file, vdd, delay, release, stop, True)
    _, cpu = run(path, minutes=60)
    data = read_wrdata(folder() / "loop.txt")
    say(f"loop run: {len(data['time'])} steps, {cpu:.1f} s CPU, {cpu / len(data['time']) * 1e3:.3f} ms a step, "
        f"{cpu / data['time'][-1] * 1e-6:.0f} s a simulated microsecond")
    times, offsets = measure.step_offsets(edges(data, "v(xpll.ref)", vdd), edges(data, "v(fb)", vdd), release)
    say(f"first offset after the release {offsets[0] * 1e12:.2f} ps (set {PHASE_STEP * 1e12:.0f} ps)")
    final = np.mean(offsets[-HOLD_CYCLES:])
    settled = measure.settling_time(times, offsets - final, SETTLED_BAND)
    say("settled within {:.0f} ps of the final {:.2f} ps at {}".format(
        SETTLED_BAND * 1e12, final * 1e12,
        "the end only" if settled is None else f"{(settled - release) * 1e6:.3f} us after the release"))
    np.savetxt(folder() / "loop_offsets.txt", np.column_stack([times - release, offsets]),
               header="time_after_release_s offset_s")
    hold = times[-HOLD_CYCLES - 1]
    error = measure.phase_error(offsets, HOLD_CYCLES)
    power = measure.average_power(data["time"], data["i(vsupply)"], vdd, hold, times[-1])
    steps = len(data["time"])
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = sum(part.ru_utime + part.ru_stime for part in usage)
    say(f"vctrl over the hold {np.mean(data['v(vctrl)'][data['time'] >= hold]):.4f} V")

    figure("phase_error_ps", error * 1e12)
    if behavioural:
        say(f"power {power * 1e3:.3f} mW is not printed: behavioural views draw no real supply current")
    else:
        figure("power_mw", power * 1e3)
    figure("cpu_s", cpu)
    figure("steps", steps)


if __name__ == "__main__":
    guarded(main, "loop")
