"""Preset band and segment count by corner, and for a corner without them the code nearest 6 GHz at 0.6 V."""

import os

import numpy as np

from bench import oscillator, vco
from bench.ngspice import SimulationError, corner, figure, guarded, say
from meas.tuning import nearest_code

# Band and segment count at 6.000 GHz nearest vctrl 0.6 V, by corner, from the codes bench (bench/crossings.toml) on
# the bank's joined extraction with the regulated core, 2026-12-25 (run folders codes_tt, codes_slow, codes_fast):
# band 18 with 1 segment at typical (6.0001 GHz), band 15 with 3 at slow (5.9979 GHz) and band 22 with 3 at fast
# (5.9981 GHz). The regulated core runs 3 to 4 mA and swings more than the tail-fed core did, and its pairs'
# capacitance with it, so 6 GHz falls four to seven band codes higher than before (12 with 3, 11 with 6 and 15 with
# 3; doc/notes, the regulated oscillator core).
CODES = {"tt": (18, 1), "slow": (15, 3), "fast": (22, 3)}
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
