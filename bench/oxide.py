"""Oxide stress of the oscillator level at one corner, over the codes that stress the bank most.

Not a signoff bench: run `python3 -m bench.oxide --corner fast` after `make netlists`. It writes its corner folder,
build/oxide_CORNER, with the header that signoff would write and the kit's .spiceinit.
"""

import argparse
import os
import re
import resource
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor

from bench.ngspice import ROOT, SimulationError, figure, run
from meas.oxide import devices, nodes, peaks, subcircuits
from meas.tuning import settled_frequency
from meas.wave import MeasureError, read_wrdata

DECK = ROOT / "bench" / "decks" / "oxide_tb.sp"
LIMITS = ROOT / "signoff" / "pll.limits.toml"
CONFIGURATION = ROOT / "signoff" / "pll.toml"
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
SPICEINIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
CODES = r"(?m)^\.param band=\S+ segments=\S+ control=\S+$"
# The top line of the oscillator in the deck, by the nets on its ports
VCO = ["outp", "outn", "vctrl", "band0", "band1", "band2", "band3", "band4", "seg0", "seg1", "seg2", "seg3", "seg4",
       "seg5", "seg6", "fallback", "slew", "startup", "ib_vco", "ib_bank", "vdd", "0"]
# (band, segments): every switch on and every switch off with no and all segments on, and bands 16 and 20
# near the loop's presets
CASES = ((0, 0), (0, 7), (16, 0), (16, 7), (20, 5), (31, 0), (31, 7))
CONTROL = 0.6
PARALLEL = 3


def corner(name):
    """A corner of the locked limits, as signoff reads it."""
    for entry in tomllib.loads(LIMITS.read_text()).get("corner", []):
        if entry["name"] == name:
            return entry
    raise SimulationError(f"{LIMITS.name} has no corner {name}")


def header(entry):
    """Kit models, options, temperature, supply and the corner's own parameters, as signoff writes them."""
    process = entry["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{entry.get('res', 'typ')}",
                "CAP": f"cap_{entry.get('cap', 'typ')}", "HBT": f"hbt_{entry.get('hbt', 'typ')}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    options = tomllib.loads(CONFIGURATION.read_text())["spice"]["options"]
    lines = [f"* {entry['name']}"]
    lines += [f".lib {MODELS}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".include {MODELS}/sg13g2_bondpad.lib", f".option seed=1 {options}", f".temp {entry['temp']}",
              f".param vdd={entry['vdd']}"]
    lines += [f".param {name}={value}" for name, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def filled(place, band, segments, control):
    """The deck with the codes filled in, written into the corner folder."""
    text = DECK.read_text()
    if not re.search(CODES, text):
        raise SimulationError(f"{DECK.name} has no '.param band= segments= control=' line to fill in")
    if "wrdata oxide_tb.txt" not in text:
        raise SimulationError(f"{DECK.name} writes no oxide_tb.txt")
    name = f"band{band}_segments{segments}"
    text = re.sub(CODES, f".param band={band} segments={segments} control={control:g}", text)
    path = place / f"{name}.sp"
    path.write_text(text.replace("wrdata oxide_tb.txt", f"wrdata {name}.txt"))
    return path


def checked_devices():
    """Every thin-oxide device of the oscillator level, from the cells' netlists and our level."""
    text = "".join((ROOT / part).read_text() for part in
                   ("build/netlist/vco_core.spice", "build/netlist/vco_bank.spice", "spice/vco.spice"))
    return devices(subcircuits(text), "vco", VCO, "xvco")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", required=True, choices=("tt", "slow", "fast"))
    parser.add_argument("--control", type=float, default=CONTROL, help="vctrl in volts (default 0.6)")
    arguments = parser.parse_args()
    # the kit's .spiceinit finds its device libraries through these, whatever kit the shell was set up for
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    os.environ["PDK"] = "ihp-sg13g2"
    suffix = "" if arguments.control == CONTROL else f"_control{arguments.control:g}"
    place = ROOT / "build" / f"oxide_{arguments.corner}{suffix}"
    place.mkdir(parents=True, exist_ok=True)
    (place / "header.spice").write_text(header(corner(arguments.corner)))
    shutil.copy(SPICEINIT, place / ".spiceinit")
    found = checked_devices()
    saved = set(re.findall(r"v\([^)]+\)", DECK.read_text().lower()))
    missing = sorted(set(nodes(found)) - saved)
    if missing:
        raise SimulationError(f"{DECK.name} does not save {', '.join(missing[:5])}")
    decks = [filled(place, band, segments, arguments.control) for band, segments in CASES]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(PARALLEL) as pool:
        list(pool.map(run, decks))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    worst = {}
    for path, (band, segments) in zip(decks, CASES):
        wave = read_wrdata(path.with_suffix(".txt"))
        result = peaks(found, wave)
        hertz = settled_frequency(wave["time"], wave["v(outp)"], wave["v(outn)"], wave["time"][0])
        print(f"band {band}, {segments} segments, {hertz / 1e9:.4f} GHz: " + ", ".join(
            f"{pair} {volts:.3f} V ({device})" for pair, (volts, device) in result.items()))
        for pair, (volts, device) in result.items():
            if volts > worst.get(pair, (-1.0,))[0]:
                worst[pair] = (volts, device, band, segments)
    for pair, figure_name in (("gs", "oxide_vgs_max"), ("gd", "oxide_vgd_max"), ("ds", "oxide_vds_max"),
                              ("gb", "oxide_vgb_max")):
        figure(figure_name, worst[pair][0])
        print(f"{figure_name}: {worst[pair][1]} at band {worst[pair][2]}, {worst[pair][3]} segments")
    print(f"{len(decks)} runs at {arguments.corner}, vctrl {arguments.control:g} V, in {place.relative_to(ROOT)}, {cpu:.0f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as problem:
        raise SystemExit(f"oxide bench failed: {problem}")
