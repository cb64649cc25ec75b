import math

import numpy as np
import pytest

from bench.jitter import (CARRIER, DIVISION, FINE_OFFSETS, NOTHING, OFFSETS, REFERENCE_HZ, Tuning, at_figure_offset,
                          loop_figures, loop_inputs, loop_point, output_phase_noise, tuning_controls)
from bench.ngspice import SimulationError
from meas.wave import MeasureError

GRID = np.linspace(0.1, 1.1, 11)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def pieces(up=300e-6, down=500e-6, up_gain=1.2, down_gain=0.8):
    tables = {mode: (GRID, np.full(11, up), np.full(11, down)) for mode in ("segmented", "fallback")}
    return {"tables": tables, "up_gain": up_gain, "down_gain": down_gain, "r": 29.45e3, "c1": 12e-12,
            "c2": {"segmented": 570e-15, "fallback": 770e-15}, "pole": 435e6, "delay": 140e-12, "overlap": 160e-12}


# 30 MHz/V at 0.6 V, rising by 20 MHz/V a volt
TUNING = Tuning(6e9, 30e6, 10e6, 0.6)


def test_tuning_points_are_the_window_ends_and_the_centre():
    assert tuning_controls((0.41583, 0.78467)) == (0.4158, 0.6, 0.7847)
    with pytest.raises(SimulationError):
        tuning_controls((0.62, 0.78))
    with pytest.raises(SimulationError):
        tuning_controls((0.78, 0.42))


def test_loop_point_scales_each_pulse_by_its_own_gain(run_folder):
    point = loop_point(pieces(), 0.6, TUNING)
    # (300 * 1.2 + 500 * 0.8) / 2; with the gains swapped it would read 420 uA, and the table alone 400 uA
    assert point.icp == pytest.approx(380e-6, rel=1e-9)
    assert point.kvco == pytest.approx(30e6, rel=1e-9)
    assert loop_point(pieces(), 0.8, TUNING).kvco == pytest.approx(34e6, rel=1e-9)
    assert "Icp 380.0 uA (table 400.0 uA" in (run_folder / "bench.log").read_text()


def test_loop_point_in_fallback_keeps_the_lagged_share(run_folder):
    point = loop_point(pieces(), 0.6, TUNING, fallback=True, lagged=0.25)
    assert point.c2 == pytest.approx(770e-15)
    assert point.kvco_lagged == pytest.approx(0.25 * 30e6)
    assert point.kvco_pole == pytest.approx(435e6)


def white(level, count=len(OFFSETS)):
    return np.full(count, level)


def sweep(level):
    frequencies = np.logspace(4, 9, 16)
    return frequencies, {"onoise_spectrum": white(1.0, 16), "onoise_n.xcp.xm1.nsg13_lv_nmos": white(level, 16)}


def test_pump_noise_enters_through_the_point_s_own_icp(run_folder):
    inputs = loop_inputs({}, sweep(1e-22), (np.logspace(4, 9, 16), {}), {}, 160e-12)
    duty = 160e-12 * REFERENCE_HZ
    assert inputs["pump", "pump"] == pytest.approx(white(duty * 1e-22), rel=1e-9)
    points = [loop_point(pieces(up, up, 1.0, 1.0), 0.6, TUNING) for up in (400e-6, 800e-6)]
    low, high = (output_phase_noise(point, inputs)[1]["pump"] for point in points)
    # well inside the loop H is N: the pump's current turns into phase as 2 pi / Icp
    expected = DIVISION ** 2 * (2 * math.pi / 400e-6) ** 2 * duty * 1e-22
    assert low[0] == pytest.approx(expected, rel=0.01)
    assert high[0] == pytest.approx(expected / 4, rel=0.01)
    assert len(low) == len(FINE_OFFSETS)


def test_oscillator_noise_passes_far_outside_the_loop_and_is_held_off_inside(run_folder):
    free = 1e-2 / OFFSETS ** 2
    inputs = loop_inputs({"onoise_n.xvco.xcore.xmn1.nsg13_lv_nmos": (free, 0 * free)},
                         (np.logspace(4, 9, 16), {}), (np.logspace(4, 9, 16), {}), {}, 160e-12)
    own, locked = output_phase_noise(loop_point(pieces(), 0.6, TUNING), inputs)
    assert own["core pair"] == pytest.approx(1e-2 / FINE_OFFSETS ** 2, rel=1e-9)
    assert locked["core pair"][-1] == pytest.approx(own["core pair"][-1], rel=0.01)
    assert locked["core pair"][0] < own["core pair"][0] / 100


def test_loop_inputs_keep_an_exact_zero_and_refuse_garbled_sweeps(run_folder):
    silent = white(0.0)
    inputs = loop_inputs({"onoise_n.xlpf.xr1.rhigh": (silent, silent)}, (np.logspace(4, 9, 16), {}),
                         (np.logspace(4, 9, 16), {}), {}, 160e-12)
    assert inputs["filter and comparators", "oscillator"] == pytest.approx(white(NOTHING))
    frequencies, densities = sweep(1e-22)
    with pytest.raises(SimulationError):
        loop_inputs({}, (frequencies * 1.1, densities), (np.logspace(4, 9, 16), {}), {}, 160e-12)
    with pytest.raises(SimulationError):
        loop_inputs({}, (frequencies, {}), (frequencies[::2], {}), {}, 160e-12)
    with pytest.raises(MeasureError):
        loop_inputs({}, sweep(-1e-22), (frequencies, {}), {}, 160e-12)
    negative = {"onoise_n.xdivider.xstage1.xm1.nsg13_lv_nmos": white(-1e-33)}
    inputs = loop_inputs({}, (frequencies, {}), (frequencies, {}), negative, 160e-12)
    with pytest.raises(MeasureError):
        output_phase_noise(loop_point(pieces(), 0.6, TUNING), inputs)


# The figures: pn_1mhz_dbc from the free-running oscillator, locked_pn_1mhz_dbc from the locked output

def falling(level):
    """A phase noise of level (rad^2/Hz) at 1 MHz, falling 20 dB a decade, at the fine offsets."""
    return level * (1e6 / FINE_OFFSETS) ** 2


def flat(level):
    return np.full(len(FINE_OFFSETS), level)


def test_figures_read_the_free_running_and_the_locked_noise_at_1_mhz():
    # two sources add: 4e-14 + 1e-14 rad^2/Hz at 1 MHz is -136.02 dBc/Hz (the tail alone -136.99, the next fine
    # offset 0.5 dB lower, the density itself, not halved, -133.01); the locked output, white 4e-12, is -116.99
    found = loop_figures({"6 GHz point": ({"tail": falling(4e-14), "core pair": falling(1e-14)},
                                          {"pump": flat(4e-12)})})
    assert found.free_dbc["6 GHz point"] == pytest.approx(-136.02, abs=0.005)
    assert found.locked_dbc["6 GHz point"] == pytest.approx(-116.99, abs=0.005)
    # white 4e-12 rad^2/Hz over 10 kHz to 100 MHz on 6 GHz: sqrt(4e-12 * (1e8 - 1e4)) / (2 pi 6 GHz) = 0.5305 ps
    assert found.jitters["6 GHz point"] == pytest.approx(math.sqrt(4e-12 * (1e8 - 1e4)) / (2 * math.pi * CARRIER),
                                                         rel=1e-6)
    assert (found.end, found.free_point) == ("6 GHz point", "6 GHz point")


@pytest.mark.parametrize("order", [("low end", "high end"), ("high end", "low end")])
def test_each_figure_is_taken_at_its_own_worst_point_in_either_order(order):
    # the high end has the worse locked output, the low end the worse free-running oscillator
    noise = {"low end": ({"tail": falling(2e-14)}, {"pump": flat(1e-12)}),
             "high end": ({"tail": falling(1e-14)}, {"pump": flat(3e-12)})}
    found = loop_figures({name: noise[name] for name in order})
    assert found.end == "high end"
    assert found.free_point == "low end"
    assert found.locked_dbc[found.end] == pytest.approx(10 * math.log10(1.5e-12), abs=1e-6)
    assert found.free_dbc[found.free_point] == pytest.approx(10 * math.log10(1e-14), abs=1e-6)


def test_free_running_noise_the_same_at_every_point_is_taken_at_the_first_named():
    same = {"tail": falling(1e-14)}
    found = loop_figures({"6 GHz point": (same, {"pump": flat(1e-12)}), "high end": (same, {"pump": flat(2e-12)})})
    assert (found.free_point, found.end) == ("6 GHz point", "high end")


def test_figures_refuse_missing_and_garbled_noise():
    good = ({"tail": falling(1e-14)}, {"pump": flat(1e-12)})
    with pytest.raises(SimulationError):
        loop_figures({})
    with pytest.raises(SimulationError):
        loop_figures({"high end": ({}, good[1])})
    with pytest.raises(SimulationError):
        loop_figures({"high end": (good[0], {})})
    with pytest.raises(MeasureError):
        loop_figures({"high end": ({"tail": falling(1e-14)[::2]}, good[1])})
    with pytest.raises(MeasureError):
        loop_figures({"high end": ({"tail": np.where(FINE_OFFSETS == 1e6, np.nan, falling(1e-14))}, good[1])})
    with pytest.raises(MeasureError):
        loop_figures({"high end": ({"tail": -falling(1e-14)}, good[1])})
    with pytest.raises(MeasureError):
        at_figure_offset(flat(1e-12)[:-1])
