"""The oscillator core's regulated supply: the deck bench/decks/vco_reg_tb.sp at its operating point (the loop
gain through the reference and the rejection of supply ripple at the tail node, by AC) and from a supply ramp. The
command fills in only the corner's includes and the ramp, runs the deck and measures what it wrote."""

from bench.ngspice import ROOT, SimulationError, corner, figure, guarded, measures, own_check_end, plain_deck, run, say

DECK = ROOT / "bench" / "decks" / "vco_reg_tb.sp"
RAMP = "1u"
READ = ("vt_v", "vr_v", "tg_v", "well_v", "pass_drop_v", "core_ma", "dc_gain_db", "ugf_hz", "pm_deg",
        "rejection_25mhz_db", "rejection_1mhz_db", "vt_bypass", "vt_end")
# a loop with less phase margin rings at each supply step; 45 degrees is the usual floor for a regulator's loop
LEAST_MARGIN = 45
# after the ramp the tail node must sit where the operating point has it, before and after the bypass opens
SETTLED = 5e-3


def read(text):
    """The deck's printed and measured values from its log; every one of READ must be there."""
    values = measures(text)
    missing = [name for name in READ if name not in values]
    if missing:
        raise SimulationError(f"vco_reg.log has no {', '.join(missing)}")
    return values


def misses(values):
    """What misses: a phase margin under LEAST_MARGIN, or the tail node off its operating point after the ramp."""
    found = []
    if values["pm_deg"] < LEAST_MARGIN:
        found.append(f"phase margin {values['pm_deg']:.1f} deg")
    for name in ("vt_bypass", "vt_end"):
        if abs(values[name] - values["vt_v"]) > SETTLED:
            found.append(f"{name} {values[name]:.4f} V against {values['vt_v']:.4f} V at the operating point")
    return found


def main():
    settings = corner()
    say(f"vco_reg at {settings['name']}: {settings['vdd']} V, {settings['temp']} C, supply ramp {RAMP}s")
    text, _ = run(plain_deck(DECK, "vco_reg", {"ramp": RAMP}, "vco_reg_tb.txt"))
    values = read(text)
    say(f"tail node {values['vt_v']:.4f} V on a reference of {values['vr_v']:.4f} V, pass gate {values['tg_v']:.3f} V, "
        f"pass device's drop {values['pass_drop_v']:.3f} V, well {values['well_v']:.3f} V, supply current "
        f"{values['core_ma']:.3f} mA")
    say(f"loop: {values['dc_gain_db']:.1f} dB at 100 kHz, unity gain at {values['ugf_hz'] / 1e6:.0f} MHz with "
        f"{values['pm_deg']:.1f} deg of phase margin; supply to tail node {values['rejection_1mhz_db']:.1f} dB at "
        f"1 MHz and {values['rejection_25mhz_db']:.1f} dB at 25 MHz")
    say(f"after the ramp: tail node {values['vt_bypass']:.4f} V with the bypass held, {values['vt_end']:.4f} V "
        f"2 us after it opened")
    for name in ("ugf_hz", "pm_deg", "rejection_25mhz_db", "pass_drop_v", "core_ma"):
        figure(name, values[name])
    own_check_end(misses(values), f"regulator under {LEAST_MARGIN} deg or not settled within {SETTLED * 1e3:g} mV")


if __name__ == "__main__":
    guarded(main, "vco_reg")
