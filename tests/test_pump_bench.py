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
    pump.lock_deck(1.2, (1.4e-12,), "locked", pump.LOCKED_GRID_STEP, pump.CYCLES, pump.breakpoints(pump.CYCLES),
                   fallback, kick=True)
    still, kicked = pump.kick_waves(fallback)
    mode = int(fallback)
    assert written == ["locked_0.txt", f"kick_{mode}_0.txt", f"kick_{mode}_1.txt"]
    assert len(still["time"]) == len(kicked["time"]) == 5
    text = (run_folder / "locked.sp").read_text()
    assert f"Coscillator vctrl 0 {pump.OSCILLATOR_LOADS[mode]:.4g}" in text
    assert not re.findall(r"(?m)^(alterparam|reset)", text)


def test_kick_runs_follow_the_locked_run_with_the_detector_held(run_folder, monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_ngspice([]))
    pump.lock_deck(1.2, (1.4e-12,), "locked", pump.LOCKED_GRID_STEP, pump.CYCLES, pump.breakpoints(pump.CYCLES),
                   kick=True)
    control = (run_folder / "locked.sp").read_text().split(".control")[1]
    lines = control.splitlines()
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(trans) == 3
    # the detector's enable, both inputs and the grid go flat, and the shape is set, before the first kick run
    between = lines[trans[0]:trans[1]]
    for source in ("venable", "vref", "vfb", "vgrid"):
        assert f"alter @{source}[pwl] = [ 0 0 1 0 ]" in between
    shape = next(line for line in between if line.startswith("alter @vshape[pwl]"))
    values = [float(value) for value in shape.split("[")[2].split("]")[0].split()]
    assert values[0::2] == pytest.approx([corner for corner, _ in pump.kick_shape()])
    assert values[1::2] == [0, 0, 1, 1, -1, -1, 0]
    # the kick comes on only for the last run, at its current
    assert not any("gkick" in line for line in between)
    assert f"alter @gkick[gain] = {pump.KICK_CURRENT:.3g}" in lines[trans[1]:trans[2]]
    stops = [float(lines[index].split()[2]) for index in trans]
    assert stops[0] == pytest.approx(pump.FIRST_EDGE + pump.CYCLES * pump.PERIOD, rel=1e-5)
    assert stops[1:] == pytest.approx([pump.KICK + pump.KICK_DELAY + pump.KICK_WINDOW + 1e-9] * 2, rel=1e-5)


def test_lock_deck_without_kick_has_no_kick_source(run_folder, monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_ngspice([]))
    pump.lock_deck(1.2, pump.OFFSETS, "offsets", pump.BRACKET_STEP, pump.BRACKET_CYCLES, pump.BRACKET_OPTIONS,
                   tail=pump.BRACKET_TAIL)
    body = (run_folder / "offsets.sp").read_text().split("cells.spice")[1]
    assert "Gkick" not in body and "Vshape" not in body and "kick_" not in body
    assert len(re.findall(r"(?m)^tran ", body)) == 2


def test_brackets_move_the_feedback_edge_without_a_reset(run_folder, monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_ngspice([]))
    pump.lock_deck(1.2, (-12.3e-12, 7.7e-12), "offsets", pump.BRACKET_STEP, pump.BRACKET_CYCLES,
                   pump.BRACKET_OPTIONS, tail=pump.BRACKET_TAIL)
    text = (run_folder / "offsets.sp").read_text()
    assert not re.findall(r"(?m)^(alterparam|reset)", text)
    first = re.search(r"(?m)^Vfb fb_source 0 pulse\(([^)]*)\)", text)[1].split()
    later = re.search(r"(?m)^alter @vfb\[pulse\] = \[ ([^]]*) \]", text)[1].split()
    assert len(first) == len(later) == 7
    assert float(first[2]) == pytest.approx(pump.FIRST_EDGE - 12.3e-12, abs=1e-16)
    assert float(later[2]) == pytest.approx(pump.FIRST_EDGE + 7.7e-12, abs=1e-16)
    assert first[:2] + first[3:] == later[:2] + later[3:]
    control = text.split(".control")[1]
    assert control.index("tran ") < control.index("alter @vfb") < control.rindex("tran ")


def test_grid_is_fine_through_the_pulses_and_coarser_after():
    before, after, spacing = pump.GRID
    # pulses ending 390 ps after the edge: 10 ps to 410 ps, then 19 ps steps to 600 ps
    times = pump.grid_times(390e-12)
    steps = np.diff(times)
    fine = times[times <= 410e-12 + 1e-15]
    assert fine[0] == pytest.approx(before, abs=1e-16) and fine[-1] == pytest.approx(410e-12, abs=1e-16)
    assert np.diff(fine) == pytest.approx(np.full(len(fine) - 1, spacing), abs=1e-16)
    assert times[-1] == pytest.approx(after, abs=1e-16)
    assert steps.max() <= pump.SETTLING_SPACING + 1e-16
    assert steps[len(fine) - 1:] == pytest.approx(np.full(len(steps) - len(fine) + 1, 19e-12), abs=1e-16)
    # a later end moves the fine part later; past the grid's end it is the full 10 ps grid
    assert len(pump.grid_times(530e-12)) > len(times)
    full = pump.grid_times(None)
    assert pump.grid_times(590e-12) == pytest.approx(full, abs=1e-16)
    assert pump.grid_times(900e-12) == pytest.approx(full, abs=1e-16)
    assert np.diff(full) == pytest.approx(np.full(len(full) - 1, spacing), abs=1e-16)


def test_breakpoints_follow_the_pulse_end():
    text = pump.breakpoints(2, 390e-12)
    values = [float(number) for number in re.search(r"pwl\(([^)]*)\)", text)[1].split()]
    times = np.array(values[0::2])
    count = len(pump.grid_times(390e-12))
    assert len(times) == 2 * count
    assert times[count:2 * count] - times[:count] == pytest.approx(np.full(count, pump.PERIOD), abs=2e-14)


def test_brackets_stop_after_their_tail(run_folder, monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_ngspice([]))
    pump.lock_deck(1.2, pump.OFFSETS, "offsets", pump.BRACKET_STEP, pump.BRACKET_CYCLES, pump.BRACKET_OPTIONS,
                   tail=pump.BRACKET_TAIL)
    stops = re.findall(r"(?m)^tran 2p (\S+) 0 ", (run_folder / "offsets.sp").read_text())
    assert [float(stop) for stop in stops] == pytest.approx([7.53333e-9] * 2, rel=1e-5)


def test_cpu_of_each_run_is_counted(run_folder, monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_ngspice([], cpu=2.5))
    pump.lock_deck(1.2, pump.OFFSETS, "offsets", pump.BRACKET_STEP, pump.BRACKET_CYCLES)
    pump.lock_deck(1.2, (0.0,), "locked", pump.LOCKED_GRID_STEP, pump.CYCLES, kick=True)
    assert pump.SPENT == [2.5, 2.5]
    assert "locked: 2.5 s CPU" in (run_folder / "bench.log").read_text()


def test_failed_run_is_not_counted(run_folder, monkeypatch):
    def failing(path, minutes=30):
        raise SimulationError(f"{path.name}: ngspice exit 1")

    monkeypatch.setattr(ngspice, "run", failing)
    with pytest.raises(SimulationError):
        pump.lock_deck(1.2, (0.0,), "locked", pump.LOCKED_GRID_STEP, pump.CYCLES, kick=True)
    assert pump.SPENT == []
