import numpy as np
import pytest

from meas.loop import (average_power, check_step, correction_slope, cycle_counts, phase_error, settling_time,
                       static_offset, step_offsets, time_average, trajectory_gap, tuning_fit)
from meas.wave import MeasureError

PERIOD = 1 / 187.5e6


def test_check_step_accepts_the_set_step():
    check_step(52e-12, 50e-12, 5e-12)
    check_step(46e-12, 50e-12, 5e-12)


def test_check_step_rejects_a_wrong_sign_size_or_edge():
    for offset in (-50e-12, 25e-12, 100e-12, 50e-12 + PERIOD, float("nan")):
        with pytest.raises(MeasureError):
            check_step(offset, 50e-12, 5e-12)
    with pytest.raises(MeasureError):
        check_step(50e-12, 50e-12, 0)


def test_step_offsets_keep_only_edges_after_the_release():
    reference = 1e-9 + np.arange(20) * PERIOD
    feedback = reference + np.linspace(50e-12, 0, 20)
    times, offsets = step_offsets(reference, feedback, reference[4] + 1e-9)
    assert times[0] == pytest.approx(reference[5])
    assert offsets[0] == pytest.approx(feedback[5] - reference[5])
    assert offsets[0] > 0


def test_step_offsets_fail_on_a_missing_feedback_edge():
    reference = 1e-9 + np.arange(20) * PERIOD
    feedback = np.delete(reference + 10e-12, 12)
    with pytest.raises(MeasureError):
        step_offsets(reference, feedback, 0)


def test_phase_error_takes_the_largest_of_the_last_cycles_in_either_order():
    settled = [2e-12, -7e-12, 3e-12]
    assert phase_error([60e-12] + settled, 3) == pytest.approx(7e-12)
    assert phase_error([60e-12] + settled[::-1], 3) == pytest.approx(7e-12)
    assert phase_error([1e-12, 4e-12, -2e-12], 3) == pytest.approx(4e-12)
    with pytest.raises(MeasureError):
        phase_error([1e-12], 3)


def test_static_offset_is_the_mean_of_the_last_cycles():
    offsets = [50e-12, 20e-12, 5e-12, -3e-12, -1e-12]
    assert static_offset(offsets, 2) == pytest.approx(-2e-12)
    assert static_offset(offsets[::-1], 2) == pytest.approx(35e-12)
    assert static_offset([6e-12] * 10) == pytest.approx(6e-12)


def test_static_offset_fails_on_too_few_or_garbled_offsets():
    for offsets, cycles in (([1e-12], 2), ([1e-12, float("nan")], 2), ([], 1), ([1e-12], 0)):
        with pytest.raises(MeasureError):
            static_offset(offsets, cycles)


def test_settling_time_of_a_decaying_error():
    times = np.arange(10) * 1e-9
    offsets = 50e-12 * 0.5 ** np.arange(10)
    assert settling_time(times, offsets, 5e-12) == pytest.approx(4e-9)
    assert settling_time(times, -offsets, 5e-12) == pytest.approx(4e-9)
    assert settling_time(times, np.full(10, 6e-12), 5e-12) is None
    assert settling_time(times, np.full(10, 1e-12), 5e-12) == 0
    with pytest.raises(MeasureError):
        settling_time(times, offsets[:-1], 5e-12)


def test_average_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, -10e-3, -20e-3)
    assert average_power(time, current, 1.2, 6e-9, 10e-9) == pytest.approx(24e-3)
    assert average_power(time, current, 1.2, 1e-9, 4e-9) == pytest.approx(12e-3)
    ramp = -np.linspace(0, 10e-3, 101)
    assert average_power(time, ramp, 1.0, 0, 10e-9) == pytest.approx(5e-3)


def test_average_power_fails_outside_the_run():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        average_power(time, -np.ones(11), 1.2, 5e-9, 11e-9)
    with pytest.raises(MeasureError):
        average_power(time, -np.ones(11), 1.2, 6e-9, 5e-9)


def test_time_average_weighs_by_time_not_by_sample():
    # a 10% pulse of 1 V sampled ten times as densely as the rest, as a run steps around a pump pulse
    time = np.concatenate((np.linspace(0, 1e-9, 101), np.linspace(1.1e-9, 10e-9, 90)))
    level = np.where(time <= 1e-9, 1.0, 0.0)
    assert np.mean(level) > 0.5
    assert time_average(time, level, 0, 10e-9) == pytest.approx(0.105, abs=1e-3)
    ramp = np.linspace(0, 2, 11)
    steps = np.linspace(0, 10e-9, 11)
    assert time_average(steps, ramp, 0, 10e-9) == pytest.approx(1.0)
    assert time_average(steps, ramp, 5e-9, 10e-9) == pytest.approx(1.5)
    assert time_average(steps, ramp, 0, 5e-9) == pytest.approx(0.5)


def test_time_average_fails_on_a_bad_window_or_garbled_samples():
    time = np.linspace(0, 10e-9, 11)
    for args in ((time, np.ones(11), 5e-9, 11e-9), (time, np.ones(11), 6e-9, 5e-9), (time, np.ones(10), 0, 5e-9),
                 (time, np.full(11, np.nan), 0, 5e-9), (time[::-1], np.ones(11), 0, 5e-9), (time[:1], np.ones(1), 0, 0)):
        with pytest.raises(MeasureError):
            time_average(*args)


def test_behavioural_views_have_the_leaf_ports():
    from importlib.util import module_from_spec, spec_from_file_location
    from pathlib import Path

    from bench.loop import LEAVES, ports

    root = Path(__file__).resolve().parent.parent
    spec = spec_from_file_location("leaf_ports", root / "tests" / "test_ports.py")
    table = module_from_spec(spec)
    spec.loader.exec_module(table)
    for leaf in LEAVES:
        view = (root / "behav" / f"{leaf}.spice").read_text()
        assert ports(view, f"{leaf}_behav") == table.PORTS[leaf].split(), leaf


def test_behavioural_leaves_leave_the_netlist():
    from bench.loop import without

    text = ".subckt cp a b\nM1 a b\n.ends\n.SUBCKT pfd c d\nX1 c d cp\n.ends pfd\n.subckt lpf e\nR1 e 0 1\n.ends\n"
    kept = without(text, {"pfd"})
    assert ".subckt cp" in kept and ".subckt lpf" in kept
    assert "pfd" not in kept.lower() and "X1" not in kept
    assert without(text, set()) == text


def test_tuning_fit_of_a_known_parabola_in_any_order():
    controls = [0.45, 0.6, 0.75]
    frequencies = [6e9 + 30e6 * (v - 0.6) - 40e6 * (v - 0.6) ** 2 for v in controls]
    f0, k1, k2 = tuning_fit(controls, frequencies, 0.6)
    assert f0 == pytest.approx(6e9, abs=1)
    assert k1 == pytest.approx(30e6, rel=1e-6)
    assert k2 == pytest.approx(-40e6, rel=1e-6)
    assert tuning_fit(controls[::-1], frequencies[::-1], 0.6) == pytest.approx((f0, k1, k2))


def test_tuning_fit_rejects_a_falling_curve_and_bad_input():
    with pytest.raises(MeasureError):
        tuning_fit([0.45, 0.6, 0.75], [6.01e9, 6.0e9, 5.99e9], 0.6)
    with pytest.raises(MeasureError):
        tuning_fit([0.45, 0.6], [6.0e9, 6.01e9], 0.6)
    with pytest.raises(MeasureError):
        tuning_fit([0.45, 0.45, 0.75], [6.0e9, 6.0e9, 6.01e9], 0.6)
    with pytest.raises(MeasureError):
        tuning_fit([0.45, 0.6, 0.75], [6.0e9, float("nan"), 6.01e9], 0.6)


def test_cycle_counts_of_a_known_divider():
    oscillator = np.arange(200) / 6e9
    feedback = oscillator[5:190:32]
    assert cycle_counts(oscillator, feedback) == [32] * (len(feedback) - 1)
    assert cycle_counts(oscillator, oscillator[5:190:31]) == [31] * 5


def test_cycle_counts_fail_without_enough_edges():
    oscillator = np.arange(200) / 6e9
    with pytest.raises(MeasureError):
        cycle_counts(oscillator, oscillator[5:6])
    with pytest.raises(MeasureError):
        cycle_counts(oscillator[50:], oscillator[5:190:32])
    with pytest.raises(MeasureError):
        cycle_counts([], oscillator[5:190:32])


def test_correction_slope_sign_in_either_order():
    offsets = np.array([-8e-12, -3e-12, 2e-12, 6e-12, 11e-12])
    steps = 46e-6 / 1e-12 * (offsets + 1e-12)
    assert correction_slope(offsets, steps, 2e-12) == pytest.approx(46e6)
    assert correction_slope(offsets[::-1], steps[::-1], 2e-12) == pytest.approx(46e6)
    with pytest.raises(MeasureError):
        correction_slope(offsets, -steps, 2e-12)


def test_correction_slope_undecided_or_garbled_fails():
    with pytest.raises(MeasureError):
        correction_slope([1e-12, 1.5e-12, 2e-12], [1e-6, 2e-6, 3e-6], 2e-12)
    with pytest.raises(MeasureError):
        correction_slope([1e-12, 5e-12], [1e-6, 2e-6], 2e-12)
    with pytest.raises(MeasureError):
        correction_slope([1e-12, 5e-12, float("nan")], [1e-6, 2e-6, 3e-6], 2e-12)


def test_trajectory_gap_in_percent_of_the_step():
    times = np.arange(100) * PERIOD
    model = 50e-12 * np.exp(-times / 100e-9)
    assert trajectory_gap(times, model + 5e-12, times, model, 50e-12) == pytest.approx(10)
    assert trajectory_gap(times, model + 5e-12, times, model, 25e-12) == pytest.approx(20)
    assert trajectory_gap(times, model - 5e-12, times, model, 50e-12) == pytest.approx(10)


def test_trajectory_gap_takes_the_largest_in_either_order():
    times = np.arange(50) * PERIOD
    model = np.zeros(50)
    early, late = model.copy(), model.copy()
    early[3], early[40] = 8e-12, 2e-12
    late[3], late[40] = 2e-12, 8e-12
    assert trajectory_gap(times, early, times, model, 40e-12) == pytest.approx(20)
    assert trajectory_gap(times, late, times, model, 40e-12) == pytest.approx(20)


def test_trajectory_gap_interpolates_the_model_between_its_edges():
    times = np.arange(20) * PERIOD
    model_times = np.arange(0, 21, 2) * PERIOD
    assert trajectory_gap(times, times * 1e-3, model_times, model_times * 1e-3, 50e-12) == pytest.approx(0, abs=1e-9)


def test_trajectory_gap_fails_on_short_garbled_or_unspanned_input():
    times = np.arange(20) * PERIOD
    offsets = np.zeros(20)
    for args in ((times, offsets, times[:10], offsets[:10], 50e-12), (times, offsets[:5], times, offsets, 50e-12),
                 (times, offsets, times, offsets, 0), (times, offsets * np.nan, times, offsets, 50e-12),
                 (times[:1], offsets[:1], times, offsets, 50e-12), (times, offsets, times[::-1], offsets, 50e-12)):
        with pytest.raises(MeasureError):
            trajectory_gap(*args)
