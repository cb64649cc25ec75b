"""Checks of the logic bench, its stimulus writer and the reset-test count."""

from pathlib import Path

import numpy as np
import pytest

from bench.logic import CASES, CaseError, line, points, read_case, register_lines, stimulus
from meas.logic import Run, evaluate, parse_trace, reset_unknowns, rises, segment_count, settle_codes
from meas.wave import MeasureError

STEP = 2e-9


def make_run(length=1000, windows=(), timeouts=(), measures=None, **columns):
    """A run sampled every 2 ns (2 us in all by default) with the given columns over a quiet background."""
    time = np.arange(length) * STEP
    base = {"time": time, "band": np.full(length, 16.0), "seg": np.full(length, 15.0)}
    for name in ("lock", "preset", "cal_fail"):
        base[f"{name}_bit"] = np.zeros(length)
    base["vctrl"] = np.full(length, 0.6)
    base.update(columns)
    return Run(base, list(windows), list(timeouts), measures or {})


def step(length, at_index, before, after):
    values = np.full(length, float(before))
    values[at_index:] = after
    return values


# codes and edges

def test_settle_codes_replaces_interpolated_samples():
    assert list(settle_codes([16, 16, 20.0, 24, 24])) == [16, 16, 24, 24, 24]
    assert list(settle_codes([3, 3, 3.4, 5, 5])) == [3, 3, 5, 5, 5]
    assert list(settle_codes([3, 3, 5, 5, 5])) == [3, 3, 5, 5, 5]


def test_settle_codes_fails_on_nothing():
    with pytest.raises(MeasureError):
        settle_codes([])


def test_segment_count_reads_thermometer():
    assert list(segment_count([0, 1, 3, 15, 127])) == [0, 1, 2, 4, 7]


def test_segment_count_rejects_other_patterns():
    with pytest.raises(MeasureError):
        segment_count([15, 5])


def test_rises_and_falls_are_told_apart():
    time = np.arange(6) * 1.0
    values = np.array([0, 1, 1, 0, 0, 1])
    assert list(rises(time, values, "rise")) == [1.0, 5.0]
    assert list(rises(time, values, "fall")) == [3.0]
    assert list(rises(time, values, "change")) == [1.0, 3.0, 5.0]
    with pytest.raises(MeasureError):
        rises(time, values, "both")


# trace of the RTL

def test_parse_trace_reads_windows_in_seconds():
    text = ("noise\npll_ctrl window 2063.871 1365.248 256\n Reference value :  1e-06pll_ctrl window 9594.067 341.312 63\n"
            "pll_ctrl timeout 2900.5 1365.3\n")
    windows, timeouts = parse_trace(text)
    assert windows == [(pytest.approx(2.063871e-6), 1365.248, 256), (pytest.approx(9.594067e-6), 341.312, 63)]
    assert timeouts == [(pytest.approx(2.9005e-6), 1365.3)]


def test_parse_trace_fails_on_garbled_line():
    with pytest.raises(MeasureError):
        parse_trace("pll_ctrl window 2063.871 1365.248\n")
    with pytest.raises(MeasureError):
        parse_trace("pll_ctrl window 2063.871 1365.248 2x6\n")


# checks

def test_edge_check_finds_the_first_rise_in_its_interval():
    run = make_run(lock_bit=step(1000, 600, 0, 1))
    passed, words = evaluate({"kind": "edge", "signal": "lock", "after_us": 0.5, "before_us": 1.5}, run)
    assert passed and "1.2 us" in words
    passed, _ = evaluate({"kind": "edge", "signal": "lock", "after_us": 0.5, "before_us": 1.1}, run)
    assert not passed
    passed, _ = evaluate({"kind": "edge", "signal": "lock", "edge": "fall", "after_us": 0.5, "before_us": 1.9}, run)
    assert not passed


def test_steady_check_catches_a_glitch_at_either_end():
    for index in (100, 898):
        lock = np.ones(1000)
        lock[index] = 0
        run = make_run(lock_bit=lock)
        passed, _ = evaluate({"kind": "steady", "signal": "lock", "from_us": 0.2, "to_us": 1.8, "value": 1}, run)
        assert not passed
    passed, _ = evaluate({"kind": "steady", "signal": "lock", "from_us": 0.2, "to_us": 1.8, "value": 1},
                         make_run(lock_bit=np.ones(1000)))
    assert passed


def test_edges_check_counts_rises():
    preset = np.zeros(1000)
    preset[200:300] = 1
    preset[500:600] = 1
    run = make_run(preset_bit=preset)
    check = {"kind": "edges", "signal": "preset", "edge": "rise", "from_us": 0.0, "to_us": 1.9}
    assert evaluate({**check, "value": 2}, run)[0]
    assert not evaluate({**check, "value": 1}, run)[0]
    assert evaluate({**check, "edge": "fall", "to_us": 1.1, "value": 1}, run)[0]


def test_value_check_reads_codes_and_segment_counts():
    run = make_run(band=step(1000, 500, 16, 17), seg=step(1000, 500, 15, 31))
    assert evaluate({"kind": "value", "signal": "band", "at_us": 1.5, "value": 17}, run)[0]
    assert not evaluate({"kind": "value", "signal": "band", "at_us": 0.5, "value": 17}, run)[0]
    assert evaluate({"kind": "value", "signal": "segments", "at_us": 0.5, "value": 4}, run)[0]
    assert evaluate({"kind": "value", "signal": "segments", "at_us": 1.5, "value": 5}, run)[0]
    assert evaluate({"kind": "value", "signal": "vctrl", "at_us": 1.0, "min": 0.42, "max": 0.78}, run)[0]
    assert not evaluate({"kind": "value", "signal": "vctrl", "at_us": 1.0, "min": 0.7, "max": 0.78}, run)[0]


def test_one_of_check():
    run = make_run(band=step(1000, 500, 3, 10))
    check = {"kind": "steady", "signal": "band", "from_us": 0.1, "to_us": 1.9}
    assert evaluate({**check, "one_of": [3, 10]}, run)[0]
    assert not evaluate({**check, "one_of": [3, 12]}, run)[0]


def test_windows_check_bounds_counts_in_both_orders():
    check = {"kind": "windows", "from_us": 0.0, "to_us": 2.0, "at_least": 3, "min": 63, "max": 65}
    good = [(0.5e-6, 341.3, 64), (1.0e-6, 341.3, 63), (1.5e-6, 341.3, 65)]
    assert evaluate(check, make_run(windows=good))[0]
    for bad in ([(0.5e-6, 341.3, 66)] + good[1:], good[:2] + [(1.5e-6, 341.3, 62)]):
        assert not evaluate(check, make_run(windows=bad))[0]


def test_windows_check_tells_lengths_apart_and_counts_windows():
    windows = [(0.5e-6, 1365.2, 256), (1.0e-6, 341.3, 64)]
    run = make_run(windows=windows)
    assert evaluate({"kind": "windows", "length": "long", "from_us": 0, "to_us": 2, "value": 256}, run)[0]
    assert evaluate({"kind": "windows", "from_us": 0, "to_us": 2, "value": 64}, run)[0]
    assert not evaluate({"kind": "windows", "from_us": 0, "to_us": 2, "at_least": 2}, run)[0]
    assert evaluate({"kind": "windows", "from_us": 1.2, "to_us": 2, "at_least": 0, "at_most": 0}, run)[0]
    assert not evaluate({"kind": "windows", "from_us": 0, "to_us": 2, "at_least": 0, "at_most": 0}, run)[0]


def test_windows_check_wants_a_count_that_differs():
    check = {"kind": "windows", "from_us": 0, "to_us": 2, "min": 63, "max": 65, "differs_from": 64}
    assert not evaluate(check, make_run(windows=[(0.5e-6, 341.3, 64), (1e-6, 341.3, 64)]))[0]
    assert evaluate(check, make_run(windows=[(0.5e-6, 341.3, 64), (1e-6, 341.3, 63)]))[0]


def test_measure_and_timeouts_checks():
    run = make_run(timeouts=[(1.0e-6, 1365.3)], measures={"acquire_offset": 4e-10})
    assert evaluate({"kind": "measure", "name": "acquire_offset", "min": -1e-9, "max": 1e-9}, run)[0]
    assert not evaluate({"kind": "measure", "name": "acquire_offset", "min": -1e-9, "max": 2e-10}, run)[0]
    assert evaluate({"kind": "timeouts", "from_us": 0.5, "to_us": 1.5, "value": 1}, run)[0]
    assert not evaluate({"kind": "timeouts", "from_us": 1.5, "to_us": 1.9, "min": 1}, run)[0]


@pytest.mark.parametrize("check", [
    {"kind": "bogus"},
    {"kind": "edge", "signal": "lock", "after_us": 0.5},
    {"kind": "level", "signal": "nothing", "at_us": 1.0, "value": 1},
    {"kind": "value", "signal": "band", "at_us": 5.0, "value": 16},
    {"kind": "value", "signal": "band", "at_us": 1.0},
    {"kind": "steady", "signal": "lock", "from_us": 1.0, "to_us": 0.5, "value": 1},
    {"kind": "measure", "name": "missing", "value": 1},
    {"kind": "windows", "length": "medium", "from_us": 0, "to_us": 1},
])
def test_checks_that_cannot_run_fail(check):
    with pytest.raises(MeasureError):
        evaluate(check, make_run())


# reset test count

def test_reset_unknowns_counts_x_and_z():
    text = "reset_sample held 0 0101\nreset_sample held 1 01x1\nreset_sample released 0 zx01\n"
    assert reset_unknowns(text, 4) == (3, 3)


@pytest.mark.parametrize("text", ["", "nothing here\n", "reset_sample held 0 010\n", "reset_sample held 0 01q1\n"])
def test_reset_unknowns_fails_on_missing_or_garbled_samples(text):
    with pytest.raises(MeasureError):
        reset_unknowns(text, 4)


# stimulus

def test_line_steps_with_edges_and_rejects_overlaps():
    text = line([(1e-6, 1), (2e-6, 0)], 0, "cfg_we")
    assert "pwl(0 0 1e-06 0 1.0001e-06 1.2 2e-06 1.2 2.0001e-06 0)" in text
    with pytest.raises(CaseError):
        line([(1e-6, 1), (1e-6, 0)], 0, "cfg_we")


def test_register_lines_set_address_and_data_before_the_strobe():
    text = register_lines([{"at_us": 1.0, "address": 2, "data": 0x81}])
    lines = dict(part.split(" ", 1) for part in text.splitlines() if part.startswith("V"))
    assert "1e-06 0 1.0001e-06 1.2" in lines["Vcfg_we"]
    assert lines["Vcfg_addr0"].endswith("pwl(0 0)")
    assert "1.2" in lines["Vcfg_addr1"] and "1.2" in lines["Vcfg_wdata7"] and "1.2" in lines["Vcfg_wdata0"]
    assert lines["Vcfg_wdata1"].endswith("pwl(0 0)")
    with pytest.raises(CaseError):
        register_lines([{"at_us": 1.0, "data": 1}])


def test_every_case_file_reads_and_writes_a_stimulus():
    paths = sorted(CASES.glob("logic_*.toml"))
    assert len(paths) >= 8
    for path in paths:
        case = read_case(path)
        for point in points(case):
            assert ".tran" in stimulus(case, point)


def test_garbled_case_file_fails(tmp_path):
    path = Path(tmp_path) / "logic_garbled.toml"
    path.write_text('title = "x"\nstimulus = "y"\n[[check]\n')
    with pytest.raises(CaseError):
        read_case(path)
    path.write_text('title = "x"\nstimulus = "y"\n')
    with pytest.raises(CaseError):
        read_case(path)
