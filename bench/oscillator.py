"""The transistor oscillator level on its real loads, settled, at a list of codes and control voltages.

One run serves a whole list: the start-up bypass is held as the control logic holds it, the oscillator then runs
on its own filters, and the codes, fallback and control voltage move from point to point. The filtered bias nodes
move over hundreds of nanoseconds once the bypass is released, so over a point's 15 to 50 ns they stay where the
settled oscillator keeps them (doc/notes, the oscillator's drift after start-up).
"""

import numpy as np

from bench.ngspice import deck, folder, run, say
from meas.tuning import settled_frequency
from meas.wave import MeasureError, read_wrdata

# The settled run at the loop's codes took 26 to 30 minutes of wall time with two to five benches beside it on eight
# cores (the model bench at tt, fast and slow-cold, 2026-12-26), against the 30 that a deck gets by default
SETTLED_MINUTES = 60

BIAS = "Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias"
DIODE = "sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u"

# Start-up bypass held for the first 50 ns; the first point starts 10 ns after its release and lasts 20 ns, or its
# dwell when it follows a lead-in step of vctrl. Each later point lasts its dwell: its code lines step at
# its start and vctrl ramps to its value over 10 ns, because each varactor's gate sits behind 40 kOhm and its
# coupling capacitor (6 ns) and a step on its control line kicks it by a seventh of the step; 7 ns later that kick
# has decayed to a few mV, and the last 3 ns (18 cycles) are measured. 50 steps a cycle.
STARTUP_HOLD = 50e-9
FIRST = 60e-9
FIRST_DWELL = 20e-9
DWELL = 20e-9
RAMP = 10e-9
# A band step also moves the bias of the switches' drains and sources, behind 42 kOhm and the band capacitors.
# Behind 21 kOhm the swing took about 40 ns to settle within 3%, and a step of bit 0 alone, the smallest
# capacitor, read 0.3 MHz under its 50 ns value after 30 ns (doc/notes, the model bench's cost), so both steps
# now dwell twice as long.
BAND_DWELL = 100e-9
BIT_DWELL = 60e-9
MEASURED = 3e-9
STEP = 3.3e-12
EDGE = 100e-12
# vctrl is driven through 100 ohm into the loop filter, so over a point it sits within a few mV of its source
CONTROL_TOLERANCE = 5e-3
# Runs from the operating point with the start-up bypass held. A kick of 0.1 pC starts the tank near its swing, so
# the swing has settled within 1 ns even at slow, and the last 1.5 ns (9 cycles) of 3 ns are measured. The bias
# nodes still move then, but alike at both control voltages, so the gain between two such runs stays within a few
# percent of the settled oscillator's (doc/notes, the pump bench's gain runs).
START_STOP = 3e-9
START_MEASURED = 1.5e-9
START_KICK = "pulse(0 1m 0.1n 20p 20p 100p 1)"


# The tank's real loads: the divider's first stage with its converter, and the output buffer with its lanes
TANK_LOADS = """* the tank's real loads: the divider's first stage with its converter, and the output buffer with its lanes
Xdivider outp outn divided_p divided_n ib_div vdd 0 div_cml
Xconverter divided_p divided_n divided ib_c2c vdd 0 cml2cmos
Xtoggle divided 0 toggled vdd 0 tspc_div2
Xbuffer outp outn clock_p clock_n ib_out vdd 0 outbuf
Clane_p clock_p 0 100f
Clane_n clock_n 0 100f"""


def loads(*currents):
    """Bias outputs that a deck does not use each flow into a diode, as into their own blocks."""
    return "\n".join(f"XMload_{name} {name} {name} 0 0 {DIODE}" for name in currents)


def circuit(vdd, sources, startup, kick="pulse(0 100u 0.1n 20p 20p 100p 1)"):
    """The oscillator level on its loads and the loop filter, with the code and control sources given."""
    return f"""
Vsupply vdd 0 {vdd}
{BIAS}
{loads("ib_cp")}
{chr(10).join(sources)}
Vslew slew 0 0
Vpreset preset 0 0
Vstartup startup 0 {startup}
* vctrl as the loop loads it: the loop filter and the window comparators, driven through 100 ohm
Rtune tune vctrl 100
Xfilter vctrl preset fallback vdd 0 lpf
Xcomparators vctrl vc_hi vc_lo ib_cmp vdd 0 vcomp
Xvco outp outn vctrl band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6 fallback slew startup ib_vco ib_bank vdd 0 vco
{TANK_LOADS}
Ikick outp 0 {kick}
.save v(outp) v(outn) v(vctrl)
""".strip()


def code_lines(vdd, band, segments, fallback=False):
    """Band, segment and fallback lines, each driven through 1 kOhm, held at one code."""
    lines = [f"Vband{bit} band{bit}_source 0 {vdd * ((band >> bit) & 1)}\nRband{bit} band{bit}_source band{bit} 1k"
             for bit in range(5)]
    lines += [f"Vseg{index} seg{index}_source 0 {vdd * (index < segments)}\nRseg{index} seg{index}_source seg{index} 1k"
              for index in range(7)]
    return lines + [f"Vfallback fallback_source 0 {vdd if fallback else 0}\nRfallback fallback_source fallback 1k"]


def measured(wave, start, end, control, label, name):
    """Frequency over start to end, once vctrl is seen to sit at its control voltage."""
    window = (wave["time"] >= start) & (wave["time"] <= end)
    if np.count_nonzero(window) < 4:
        raise MeasureError(f"{name}: no samples for {label}")
    held = float(np.mean(wave["v(vctrl)"][window]))
    if abs(held - control) > CONTROL_TOLERANCE:
        raise MeasureError(f"{name}: vctrl sat at {held:.4f} V for {label}")
    try:
        value = settled_frequency(wave["time"][window], wave["v(outp)"][window], wave["v(outn)"][window], start)
    except MeasureError as problem:
        raise MeasureError(f"{name}, {label}: {problem}") from None
    say(f"{name}: {label} (vctrl {held:.4f} V): {value / 1e9:.5f} GHz")
    return value


def schedule(points, dwell=DWELL, lead=False):
    """Start and end of each point: the first starts at FIRST and lasts FIRST_DWELL (its dwell with lead), a band
    step lasts BIT_DWELL (bit 0 alone) or BAND_DWELL, and any other point dwell (one length, or one a point)."""
    dwells = np.broadcast_to(np.asarray(dwell, float), (len(points),))
    starts, ends = [], []
    for index, point in enumerate(points):
        start = ends[-1] if ends else FIRST
        if not index:
            length = float(dwells[0]) if lead else FIRST_DWELL
        elif point[0] == points[index - 1][0]:
            length = float(dwells[index])
        else:
            length = BIT_DWELL if point[0] ^ points[index - 1][0] == 1 else BAND_DWELL
        starts.append(start)
        ends.append(start + length)
    return starts, ends


def staircase(values, starts, rise=EDGE):
    """A PWL list that holds values[0] to the second point's start and moves to each later value over rise from
    the start of its point."""
    pairs = [(0.0, values[0])]
    for index in range(1, len(values)):
        pairs += [(starts[index], values[index - 1]), (starts[index] + rise, values[index])]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in pairs)


def settled(vdd, points, name="oscillator", dwell=DWELL, lead=0.0, step=STEP, options=""):
    """Settled oscillator frequency at each point (band, segments, control, fallback), all in one run. dwell is the
    length of a point that follows a step of vctrl, the segments or fallback, one for all or one for each point.
    With a lead (V), vctrl starts that far below the first point's control and ramps to it from FIRST, so that
    the first point lags its step as the later points of a sweep with that spacing do. step is the run's largest
    time step, and options go on a .options line of the run's own."""
    points = [tuple(point) for point in points]
    if not points:
        raise MeasureError("no oscillator points to run")
    if np.size(dwell) not in (1, len(points)) or np.min(dwell) < RAMP + MEASURED + 1e-9:
        raise MeasureError("a point's dwell is missing or leaves no settling after the ramp")
    starts, ends = schedule(points, dwell, bool(lead))
    lines = []
    for bit in range(5):
        values = [vdd * ((band >> bit) & 1) for band, _, _, _ in points]
        lines.append(f"Vband{bit} band{bit}_source 0 pwl({staircase(values, starts)})\nRband{bit} band{bit}_source band{bit} 1k")
    for index in range(7):
        values = [vdd * (index < segments) for _, segments, _, _ in points]
        lines.append(f"Vseg{index} seg{index}_source 0 pwl({staircase(values, starts)})\nRseg{index} seg{index}_source seg{index} 1k")
    values = [vdd * bool(fallback) for _, _, _, fallback in points]
    lines.append(f"Vfallback fallback_source 0 pwl({staircase(values, starts)})\nRfallback fallback_source fallback 1k")
    controls, changes = [control for _, _, control, _ in points], starts
    if lead:
        controls, changes = [controls[0] - lead] + controls, [0.0] + starts
    lines.append(f"Vtune tune 0 pwl({staircase(controls, changes, RAMP)})")
    stop = ends[-1]
    startup = f"pwl(0 {vdd} {STARTUP_HOLD:.4g} {vdd} {STARTUP_HOLD + EDGE:.4g} 0)"
    body = f"""
{circuit(vdd, lines, startup)}
{f".options {options}{chr(10)}" if options else ""}.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.3g} {stop:.6g} {FIRST - 1e-9:.6g} {step:.3g}
wrdata {name}.txt v(outp) v(outn) v(vctrl)
.endc
"""
    run(deck(name, body, includes=("spice/coil.spice", "spice/vco.spice")), minutes=SETTLED_MINUTES)
    wave = read_wrdata(folder() / f"{name}.txt")
    found = []
    for index, (band, segments, control, fallback) in enumerate(points):
        label = f"band {band}, {segments} segments, {control} V{', fallback' if fallback else ''}"
        found.append(measured(wave, ends[index] - MEASURED, ends[index], control, label, name))
    return found


def frequencies(vdd, band, segments, controls, name="oscillator"):
    """Settled oscillator frequency at each control voltage on one set of codes, in segmented mode."""
    return settled(vdd, [(band, segments, control, 0) for control in controls], name)


def started(vdd, band, segments, controls, name="started", fallback=False):
    """Oscillator frequency at each control voltage on one set of codes, in segmented mode unless fallback, each
    from its own operating point with the start-up bypass held, and the run's CPU seconds."""
    runs = []
    for index, control in enumerate(controls):
        if index:
            runs += [f"alterparam control={control}", "reset"]
        runs += [f"tran {STEP:.3g} {START_STOP:.4g} 0 {STEP:.3g}", f"wrdata {name}_{index}.txt v(outp) v(outn) v(vctrl)"]
    # Newton from zero fails here and dynamic gmin stepping takes over 400 iterations; source stepping about 230
    body = f"""
.param control={controls[0]}
{circuit(vdd, code_lines(vdd, band, segments, fallback) + ["Vtune tune 0 {control}"], vdd, START_KICK)}
.options gminsteps=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
"""
    _, cpu = run(deck(name, body, includes=("spice/coil.spice", "spice/vco.spice")))
    found = []
    for index, control in enumerate(controls):
        wave = read_wrdata(folder() / f"{name}_{index}.txt")
        label = f"band {band}, {segments} segments, {control} V{', fallback' if fallback else ''}"
        found.append(measured(wave, START_STOP - START_MEASURED, START_STOP, control, label, name))
    return found, cpu
