import re

import numpy as np
import pytest

from bench import ngspice, pump
from bench.ngspice import SimulationError
from meas.wave import MeasureError


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    for key, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
                       "SIGNOFF_NETLIST": tmp_path / "cells.spice"}.items():
        monkeypatch.setenv(key, str(value))
    monkeypatch.setattr(pump, "SPENT", [])
    return tmp_path


def clock(stop):
    """The deck's reference source, 0 to 1.2 V, on 1 ps points up to stop."""
    time = np.arange(0, stop, 1e-12)
    phase = np.mod(time - pump.FIRST_EDGE, pump.PERIOD)
    high = pump.PERIOD / 2 - pump.EDGE
    rise = np.clip(phase / pump.EDGE, 0, 1)
    fall = np.clip((phase - pump.EDGE - high) / pump.EDGE, 0, 1)
    return time, np.where(time < pump.FIRST_EDGE, 0.0, 1.2 * (rise - fall))


def lock_wave(stop, charges):
    """A lock run whose pump delivers charges[n] (C) as a 100 ps pulse 300 ps after the n-th reference edge."""
    time, ref = clock(stop)
    current = np.zeros_like(time)
    for cycle, charge in enumerate(charges):
        start = pump.FIRST_EDGE + cycle * pump.PERIOD + 300e-12
        current[(time >= start) & (time < start + 100e-12)] = charge / 100e-12
    return {"time": time, "v(ref)": ref, "i(vsense)": current}


def test_brackets_measure_their_first_cycle():
    stop = pump.FIRST_EDGE + pump.BRACKET_CYCLES * pump.PERIOD + pump.BRACKET_TAIL
    for charges in ((2e-15, -1e-15), (-1e-15, 2e-15)):
        wave = lock_wave(stop, charges)
        assert pump.net_charge(wave, 1.2, pump.BRACKET_CYCLES) == pytest.approx(charges[0], rel=1e-3)


def test_locked_run_measures_its_third_cycle():
    stop = pump.FIRST_EDGE + pump.CYCLES * pump.PERIOD
    wave = lock_wave(stop, (5e-15, 4e-15, 0.3e-15, -0.2e-15))
    assert pump.net_charge(wave, 1.2, pump.CYCLES) == pytest.approx(0.3e-15, rel=1e-3)


def test_bracket_without_its_tail_fails():
    wave = lock_wave(pump.FIRST_EDGE + pump.PERIOD, (2e-15,))
    with pytest.raises(MeasureError):
        pump.net_charge(wave, 1.2, pump.BRACKET_CYCLES)


def test_breakpoints_cover_each_edge():
    text = pump.breakpoints(2)
    values = [float(number) for number in re.search(r"pwl\(([^)]*)\)", text)[1].split()]
    times = np.array(values[0::2])
    before, after, spacing = pump.GRID
    count = int(round((after - before) / spacing)) + 1
    assert len(times) == 2 * count
    for cycle in range(2):
        edge = pump.FIRST_EDGE + cycle * pump.PERIOD
        corners = times[cycle * count:(cycle + 1) * count]
        assert corners[0] == pytest.approx(edge - 50e-12, abs=1e-14)
        assert corners[-1] == pytest.approx(edge + 600e-12, abs=1e-14)
        assert np.diff(corners) == pytest.approx(np.full(count - 1, 10e-12), abs=1e-14)


def fake_ngspice(written, cpu=1.5):
    """In place of bench.ngspice.run: writes each wrdata file of the deck with a short waveform."""

    def run(path, minutes=30):
        for name, vectors in re.findall(r"(?m)^wrdata (\S+) (.*)$", path.read_text()):
            columns = vectors.split()
            rows = [" ".join(["time", *columns])] + [" ".join(f"{value:g}" for value in [step * 1e-10] * (len(columns) + 1))
                                                      for step in range(5)]
            (path.parent / name).write_text("\n".join(rows) + "\n")
            written.append(name)
        return "", cpu

    return run


@pytest.mark.parametrize("fallback", (False, True))
def test_kick_runs_only_the_benchs_mode(run_folder, monkeypatch, fallback):
    written = []
    monkeypatch.setattr(ngspice, "run", fake_ngspice(written))
    still, kicked = pump.kick_deck(1.2, fallback)
    mode = int(fallback)
    assert written == [f"kick_{mode}_0.txt", f"kick_{mode}_1.txt"]
    text = (run_folder / "kick.sp").read_text()
    assert f".param fallback={mode} kick=0" in text
    assert "alterparam fallback" not in text
    assert re.findall(r"(?m)^(alterparam \S+|reset)$", text) == ["alterparam kick=1", "reset"]


def test_brackets_stop_after_their_tail(run_folder, monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_ngspice([]))
    pump.lock_deck(1.2, pump.OFFSETS, "offsets", pump.BRACKET_STEP, pump.BRACKET_CYCLES, pump.BRACKET_OPTIONS,
                   tail=pump.BRACKET_TAIL)
    stops = re.findall(r"(?m)^tran 2p (\S+) 0 ", (run_folder / "offsets.sp").read_text())
    assert [float(stop) for stop in stops] == pytest.approx([7.53333e-9] * 2, rel=1e-5)


def test_cpu_of_each_run_is_counted(run_folder, monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_ngspice([], cpu=2.5))
    pump.lock_deck(1.2, (0.0,), "locked", pump.LOCKED_GRID_STEP, pump.CYCLES)
    pump.kick_deck(1.2)
    assert pump.SPENT == [2.5, 2.5]
    assert "locked: 2.5 s CPU" in (run_folder / "bench.log").read_text()


def test_failed_run_is_not_counted(run_folder, monkeypatch):
    def failing(path, minutes=30):
        raise SimulationError(f"{path.name}: ngspice exit 1")

    monkeypatch.setattr(ngspice, "run", failing)
    with pytest.raises(SimulationError):
        pump.kick_deck(1.2)
    assert pump.SPENT == []
