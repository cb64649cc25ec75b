"""The transistor oscillator level on its real loads, run at a few control voltages on one set of codes."""

from bench.ngspice import deck, folder, run
from meas.wave import differential_crossings, frequency, read_wrdata

BIAS = "Xbias ib_vco ib_cp ib_div ib_c2c ib_out ib_cmp ib_bank vdd 0 bias"
DIODE = "sg13_lv_nmos w=8u l=1u ng=4 m=1 as=1.8p ad=1.2p ps=13.8u pd=9.2u"

# Frequencies over 3 to 6 ns after the kick; 4 to 8 ns gave a gain 1.2% lower at typical. The oscillator is
# still drifting upwards then (doc/notes, the oscillator's drift after start-up).
STOP = 6e-9
SETTLED = 3e-9
STEP = 3.3e-12


def loads(*currents):
    """Bias outputs that a deck does not use each flow into a diode, as into their own blocks."""
    return "\n".join(f"XMload_{name} {name} {name} 0 0 {DIODE}" for name in currents)


def frequencies(vdd, band, segments, controls, name="oscillator"):
    """Oscillator frequency at each control voltage, in segmented mode, with vctrl held by a source through 30 k."""
    band_sources = "\n".join(f"Vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(5))
    segment_sources = "\n".join(f"Vseg{index} seg{index} 0 {vdd * (index < segments)}" for index in range(7))
    runs = []
    for index, control in enumerate(controls):
        if index:
            runs += [f"alterparam control={control}", "reset"]
        runs += [f"tran 1p {STOP:.6g} 0 {STEP:.3g}", f"wrdata {name}_{index}.txt v(outp) v(outn)"]
    body = f"""
.param control={controls[0]}
Vsupply vdd 0 {vdd}
{BIAS}
{loads("ib_cp", "ib_cmp")}
{band_sources}
{segment_sources}
Vfallback fallback 0 0
Vslew slew 0 0
Vstartup startup 0 0
Vtune tune 0 {{control}}
Rtune tune vctrl 30k
Xvco outp outn vctrl band0 band1 band2 band3 band4 seg0 seg1 seg2 seg3 seg4 seg5 seg6 fallback slew startup ib_vco ib_bank vdd 0 vco
* the tank's real loads: the divider's first stage with its converter, and the output buffer with its lanes
Xdivider outp outn divided_p divided_n ib_div vdd 0 div_cml
Xconverter divided_p divided_n divided ib_c2c vdd 0 cml2cmos
Xbuffer outp outn clock_p clock_n ib_out vdd 0 outbuf
Clane_p clock_p 0 100f
Clane_n clock_n 0 100f
Ikick outp 0 pulse(0 100u 0.1n 20p 20p 100p 1)
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
"""
    run(deck(name, body, includes=("spice/coil.spice", "spice/vco.spice")))
    found = []
    for index in range(len(controls)):
        wave = read_wrdata(folder() / f"{name}_{index}.txt")
        settled = wave["time"] >= SETTLED
        edges = differential_crossings(wave["time"][settled], wave["v(outp)"][settled], wave["v(outn)"][settled])
        found.append(frequency(edges, least=10))
    return found
