"""Supply ripple: the deck bench/decks/ripple_tb.sp with 10 mV pp at 25 MHz on vdd, in segmented and fallback mode,
at the corner's preset codes. The command fills in only the corner's includes, the codes and the ripple, runs the
two decks side by side (one thread each) and measures what they wrote."""

from concurrent.futures import ThreadPoolExecutor

from bench.codes import preset_codes
from bench.ngspice import ROOT, corner, figure, folder, guarded, plain_deck, run, say
from meas.ripple import pushing, ripple_jitter
from meas.wave import differential_crossings, read_wrdata

DECK = ROOT / "bench" / "decks" / "ripple_tb.sp"
RIPPLE = "10m"
RIPPLE_PP = 10e-3
RIPPLE_HZ = 25e6
# where the deck starts saving, after the oscillator has settled
START = 6e-9
MODES = {"segmented": 0, "fallback": 1}


def filled(name, band, segments, follow, ripple):
    """The deck with the corner's includes, the codes and the ripple amplitude filled in."""
    return plain_deck(DECK, name, {"band": band, "segments": segments, "follow": follow, "ripple": ripple},
                      "ripple_tb.txt")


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
        results[mode] = jitter, pushing(jitter, RIPPLE_HZ, frequency, RIPPLE_PP)
        say(f"{mode}: {jitter * 1e12:.3f} ps pp less the drift, {frequency / 1e9:.5f} GHz mean, "
            f"{results[mode][1] / 1e6:.1f} MHz/V at {RIPPLE_HZ / 1e6:g} MHz")
    figure("dj_pp_ps", results["segmented"][0] * 1e12)
    figure("fallback_dj_pp_ps", results["fallback"][0] * 1e12)
    # the supply pushing at the ripple's frequency, from the same edges (meas.ripple.pushing)
    figure("pushing_mhz_per_v", results["segmented"][1] / 1e6)
    figure("fallback_pushing_mhz_per_v", results["fallback"][1] / 1e6)
    figure("cpu_s", cpu)


if __name__ == "__main__":
    guarded(main, "ripple")
