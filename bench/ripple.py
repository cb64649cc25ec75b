"""Supply ripple: the deck bench/decks/ripple_tb.sp with 10 mV pp at 25 MHz on vdd, in segmented and fallback mode,
at the corner's preset codes. The command fills in only the corner's includes, the codes and the ripple, runs the
two decks side by side (one thread each) and measures what they wrote."""

import re
from concurrent.futures import ThreadPoolExecutor

from bench.codes import preset_codes
from bench.ngspice import ROOT, SimulationError, corner, environment, figure, folder, guarded, run, say
from meas.ripple import ripple_jitter
from meas.wave import differential_crossings, read_wrdata

DECK = ROOT / "bench" / "decks" / "ripple_tb.sp"
RIPPLE = "10m"
RIPPLE_HZ = 25e6
# where the deck starts saving, after the oscillator has settled
START = 6e-9
MODES = {"segmented": 0, "fallback": 1}


def filled(name, band, segments, follow, ripple):
    """The deck's text with the corner's includes, the codes and the ripple amplitude filled in."""
    text = DECK.read_text()
    if not re.search(r"(?m)^\.param band=\S+ segments=\S+ follow=\S+ ripple=\S+$", text):
        raise SimulationError(f"{DECK.name} has no '.param band= segments= follow= ripple=' line to fill in")
    text = re.sub(r"(?m)^\.param band=\S+ segments=\S+ follow=\S+ ripple=\S+$",
                  f".param band={band} segments={segments} follow={follow} ripple={ripple}", text)
    # the corner's header and the cells' netlist take the place of the deck's own includes of them
    text, found = re.subn(r"(?m)^\.include header\.spice\n", "", text)
    if not found:
        raise SimulationError(f"{DECK.name} does not include header.spice")
    text = re.sub(r"(?m)^\.include \.\./\.\./build/netlist/\S+\n", "", text)
    text = re.sub(r"(?m)^\.include \.\./\.\./spice/(\S+)$", lambda match: f'.include "{ROOT / "spice" / match[1]}"', text)
    title, rest = text.split("\n", 1)
    text = "\n".join([title, f'.include "{environment("SIGNOFF_HEADER")}"',
                       f'.include "{environment("SIGNOFF_NETLIST")}"', rest])
    if "wrdata ripple_tb.txt" not in text:
        raise SimulationError(f"{DECK.name} writes no ripple_tb.txt")
    text = text.replace("wrdata ripple_tb.txt", f"wrdata {name}.txt")
    path = folder() / f"{name}.sp"
    path.write_text(text)
    return path


def edges(name):
    wave = read_wrdata(folder() / f"{name}.txt")
    return differential_crossings(wave["time"], wave["v(clock_p)"], wave["v(clock_n)"])


def main():
    settings = corner()
    band, segments = preset_codes()
    say(f"ripple at {settings['name']}: band {band}, {segments} segments, {RIPPLE}V pp at {RIPPLE_HZ / 1e6:g} MHz")
    runs = {mode: filled(mode, band, segments, follow, RIPPLE) for mode, follow in MODES.items()}
    # a run can take over half an hour of wall time on a loaded machine
    with ThreadPoolExecutor(len(runs)) as pool:
        cpu = sum(seconds for _, seconds in pool.map(lambda path: run(path, minutes=90), runs.values()))
    say(f"{len(runs)} runs, {cpu:.0f} s of CPU")
    results = {}
    for mode in MODES:
        jitter, frequency = ripple_jitter(edges(mode), RIPPLE_HZ, START)
        results[mode] = jitter
        say(f"{mode}: {jitter * 1e12:.3f} ps pp less the drift, {frequency / 1e9:.5f} GHz mean")
    figure("dj_pp_ps", results["segmented"] * 1e12)
    figure("fallback_dj_pp_ps", results["fallback"] * 1e12)
    figure("cpu_s", cpu)


if __name__ == "__main__":
    guarded(main, "ripple")
