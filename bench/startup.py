"""Start-up margin of the oscillator core at both band ends: the deck bench/decks/startup_tb.sp at its operating
point with the start-up bypass held, and the differential admittances of the core and of its tank from an AC run.
The command fills in only the corner's includes and the codes and control voltage of each band end, runs the two
decks one after the other and measures what they wrote."""

import re

from bench.ngspice import (ROOT, SimulationError, corner, figure, folder, guarded, measures, own_check_end,
                           plain_deck, run, say)
from meas.startup import admittances, start_margin

DECK = ROOT / "bench" / "decks" / "startup_tb.sp"
# The design review's target for the start-up margin at both band ends, every corner and crossing (LR-15)
TARGET = 2.5
# The lowest frequency the loop uses is band 0 (every switch on) with no segment at the comparator window's low
# end, and the highest band 31 with every segment at its high end: the window's inner trips measured at the corner,
# as the vco bench reads its band ends
ENDS = {"bottom": (0, 0, 0), "top": (31, 7, 1)}
OPERATING = ("core_ma", "tail_node_v", "tail_margin_v", "tank_cm_v")
# the deck joins the oscillator level itself, with its sense sources, so it must hold what spice/vco.spice holds
LEVEL = {"vco_core", "vco_bank", "coil"}


def check_level():
    """The subcircuits that spice/vco.spice joins into the oscillator level must be those the deck joins."""
    text = (ROOT / "spice" / "vco.spice").read_text()
    body = re.search(r"(?ms)^\.subckt vco\b.*?^\.ends", text)
    if not body:
        raise SimulationError("spice/vco.spice has no vco subcircuit")
    lines = re.sub(r"\n\+", " ", body[0]).splitlines()[1:-1]
    elements = [line.split() for line in lines if line.strip() and not line.lstrip().startswith("*")]
    found = {words[-1] for words in elements if words[0][0].lower() == "x"}
    others = [words[0] for words in elements if words[0][0].lower() != "x"]
    if found != LEVEL or others or len(elements) != len(LEVEL):
        raise SimulationError(f"spice/vco.spice joins {sorted(found)} {others}, the start-up deck "
                              f"{sorted(LEVEL)}: make the deck follow it")


def filled(name, band, segments, control):
    """The deck with the corner's includes, the codes and the control voltage filled in."""
    return plain_deck(DECK, name, {"band": band, "segments": segments, "control": f"{control:.4f}"},
                      "startup_tb.txt")


def window():
    """The comparators' inner trips at this corner, to the millivolt, as the vco bench reads them."""
    from bench.blocks import comparators  # here, since bench.blocks imports the benches' codes
    _, _, _, _, trips = comparators()
    return round(trips["low_off"], 3), round(trips["high_off"], 3)


def main():
    settings = corner()
    check_level()
    ends = window()
    say(f"start-up at {settings['name']}: {settings['vdd']} V, {settings['temp']} C, coil Q {settings['coil_q']}, "
        f"window {ends[0]:.3f} to {ends[1]:.3f} V")
    misses = []
    for end, (band, segments, side) in ENDS.items():
        control = ends[side]
        text, _ = run(filled(f"startup_{end}", band, segments, control))
        values = measures(text)
        missing = [name for name in OPERATING if name not in values]
        if missing:
            raise SimulationError(f"startup_{end}.log has no {', '.join(missing)}")
        f0, margin = start_margin(*admittances(folder() / f"startup_{end}.txt"))
        say(f"{end}: band {band}, {segments} segments, {control:.3f} V: core {values['core_ma']:.3f} mA, tail node "
            f"{values['tail_node_v']:.3f} V, tail margin {values['tail_margin_v']:+.3f} V, tank common mode "
            f"{values['tank_cm_v']:.3f} V; f0 {f0 / 1e9:.4f} GHz, start-up margin {margin:.3f}")
        figure(f"margin_{end}", margin)
        figure(f"f0_{end}_ghz", f0 / 1e9)
        if margin < TARGET:
            misses.append(f"{end} {margin:.2f} at {f0 / 1e9:.3f} GHz")
    own_check_end(misses, f"start-up margin under {TARGET}")


if __name__ == "__main__":
    guarded(main, "startup")
