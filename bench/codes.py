"""Preset band and segment count by corner, and for a corner without them the code nearest 6 GHz at 0.6 V."""

import os

import numpy as np

from bench import oscillator, vco
from bench.ngspice import SimulationError, corner, figure, guarded, say
from meas.tuning import nearest_code

# Band and segment count at 6.000 GHz nearest vctrl 0.6 V, by corner, from the codes bench (bench/crossings.toml) on
# the bank's joined extraction, 2026-12-24 (run folder codes_pex): band 12 with 3 segments at typical (5.9986 GHz)
# and band 15 with 3 at fast (5.9990 GHz). At slow it read band 11 with 7 segments at 5.9995 GHz, but the model and
# loop benches' runs read that code at 6.0067 GHz at 0.6 V, 6.5 MHz higher, so the loop settled at vctrl 0.344 V,
# under the comparator window, and the model's step response missed the transistors' by 32% (CI run of commit
# 7235092); slow takes 6 segments, 6.0012 GHz at 0.6 V in the model bench's run. 6 GHz falls three to four band
# codes lower than on the schematic with its wire loads (15 with 2, 14 with 3, 19 with 2; doc/notes, the bank's
# extraction in the loop).
CODES = {"tt": (12, 3), "slow": (11, 6), "fast": (15, 3)}
PUMP_CODE = 8

SCAN = range(32)
SCAN_SEGMENTS = 4
SEGMENTS = (0, 4, 7)
CONTROL = 0.6
TARGET = 6.0e9


def preset_codes():
    """The preset band and segment count of this corner, or those that the corner sets as parameters (the
    crossings of bench/crossings.toml, as main below finds them)."""
    name = corner()["name"]
    if name in CODES:
        return CODES[name]
    band, segments = os.environ.get("SIGNOFF_PRESET_BAND"), os.environ.get("SIGNOFF_PRESET_SEGMENTS")
    if band is None or segments is None:
        raise SimulationError(f"no preset codes for corner {name}")
    return int(float(band)), int(float(segments))


def candidates(early, band, settled):
    """Frequency of every code of band (settled, linear between the measured segment counts) and of its two
    neighbours (their early reading moved by band's settled-minus-early offset, with band's segment slope)."""
    counts = np.arange(8)
    line = np.interp(counts, SEGMENTS, settled)
    table = {(band, int(count)): float(value) for count, value in zip(counts, line)}
    offset = settled[SEGMENTS.index(SCAN_SEGMENTS)] - early[band]
    slope = (settled[-1] - settled[0]) / (SEGMENTS[-1] - SEGMENTS[0])
    for neighbour in (band - 1, band + 1):
        if neighbour in early:
            for count in counts:
                table[neighbour, int(count)] = early[neighbour] + offset + slope * (count - SCAN_SEGMENTS)
    return table


def choose(table, band, settled):
    """The measured band's code nearest the target, unless it is more than half a segment step away; then the
    nearest code of the whole table."""
    chosen = nearest_code({key: value for key, value in table.items() if key[0] == band}, TARGET)
    step = abs(settled[-1] - settled[0]) / (SEGMENTS[-1] - SEGMENTS[0])
    if abs(table[chosen] - TARGET) > step / 2:
        chosen = nearest_code(table, TARGET)
    return chosen


def main():
    settings = corner()
    vdd = settings["vdd"]
    say(f"codes at {settings['name']}: {vdd} V, {settings['temp']} C, coil Q {settings['coil_q']}")

    # early scan over the bands, each from its own operating point
    found, _, _ = vco.simulate([(band, SCAN_SEGMENTS, CONTROL, 0) for band in SCAN], "scan")
    early = {band: found[(band, SCAN_SEGMENTS, CONTROL, 0)] for band in SCAN}
    for band in SCAN:
        say(f"early: band {band}, {SCAN_SEGMENTS} segments: {early[band] / 1e9:.5f} GHz")
    band = min(SCAN, key=lambda key: abs(early[key] - TARGET))

    # settled oscillator on that band
    settled = oscillator.settled(vdd, [(band, count, CONTROL, 0) for count in SEGMENTS], "settled")
    table = candidates(early, band, settled)
    chosen = choose(table, band, settled)
    how = "measured settled" if chosen[0] == band else "estimated from the early scan"
    say(f"nearest 6 GHz: band {chosen[0]}, {chosen[1]} segments, {table[chosen] / 1e9:.5f} GHz ({how})")
    figure("preset_band", chosen[0])
    figure("preset_segments", chosen[1])
    figure("preset_ghz", table[chosen] / 1e9)


if __name__ == "__main__":
    guarded(main, "codes")
