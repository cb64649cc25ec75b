import pytest

from bench.codes import CODES, candidates, choose, preset_codes
from bench.ngspice import SimulationError


def corner_environment(monkeypatch, name, **parameters):
    for key, value in {"SIGNOFF_CORNER": name, "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "-40", **parameters}.items():
        monkeypatch.setenv(key, value)


def test_preset_codes_of_a_locked_corner_ignore_the_parameters(monkeypatch):
    assert CODES["slow"] != (20, 1)
    corner_environment(monkeypatch, "slow", SIGNOFF_PRESET_BAND="20", SIGNOFF_PRESET_SEGMENTS="1")
    assert preset_codes() == CODES["slow"]


def test_preset_codes_of_a_crossing_come_from_its_parameters(monkeypatch):
    corner_environment(monkeypatch, "slow_cold", SIGNOFF_PRESET_BAND="12", SIGNOFF_PRESET_SEGMENTS="6")
    assert preset_codes() == (12, 6)


def test_preset_codes_fail_without_both_parameters(monkeypatch):
    corner_environment(monkeypatch, "slow_cold", SIGNOFF_PRESET_BAND="12")
    monkeypatch.delenv("SIGNOFF_PRESET_SEGMENTS", raising=False)
    with pytest.raises(SimulationError):
        preset_codes()


def test_candidates_interpolate_the_settled_band_and_shift_its_neighbours():
    # settled band 14 falls 6 MHz a segment from 6.03 GHz; the early scan reads 10 MHz high at 4 segments
    early = {13: 6.050e9, 14: 6.016e9, 15: 5.990e9}
    table = candidates(early, 14, [6.030e9, 6.006e9, 5.988e9])
    assert table[14, 2] == pytest.approx(6.018e9)
    assert table[14, 7] == pytest.approx(5.988e9)
    assert table[15, 4] == pytest.approx(5.980e9)
    assert table[13, 5] == pytest.approx(6.050e9 - 10e6 - 6e6)


def test_choose_keeps_the_measured_band_within_half_a_segment_step():
    early = {13: 6.050e9, 14: 6.016e9, 15: 5.990e9}
    settled = [6.030e9, 6.006e9, 5.988e9]
    table = candidates(early, 14, settled)
    assert choose(table, 14, settled) == (14, 5)
    table[15, 3] = 6.0001e9
    assert choose(table, 14, settled) == (14, 5)


def test_choose_leaves_a_band_that_cannot_reach_the_target():
    early = {13: 6.050e9, 14: 6.040e9, 15: 6.010e9}
    settled = [6.048e9, 6.040e9, 6.034e9]
    table = candidates(early, 14, settled)
    assert choose(table, 14, settled)[0] == 15
