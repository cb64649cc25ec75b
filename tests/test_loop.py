import numpy as np
import pytest

from meas.loop import average_power, phase_error, reference_delay, release_plan, settling_time, step_offsets
from meas.wave import MeasureError

PERIOD = 1 / 187.5e6


def test_release_plan_picks_the_first_edge_with_room_for_the_release():
    feedback = 100e-9 + np.arange(5) * PERIOD
    target, release = release_plan(feedback, 101e-9, PERIOD, 50e-12)
    assert target == pytest.approx(feedback[1])
    assert release == pytest.approx(feedback[1] - 50e-12 - PERIOD / 2)
    assert release > 101e-9


def test_release_plan_fails_without_a_late_enough_edge():
    with pytest.raises(MeasureError):
        release_plan(np.array([100e-9, 105e-9]), 104e-9, PERIOD, 50e-12)
    with pytest.raises(MeasureError):
        release_plan(np.array([]), 0, PERIOD, 50e-12)
    with pytest.raises(MeasureError):
        release_plan(np.array([1e-9]), 0, PERIOD, PERIOD)


def test_reference_delay_moves_an_edge_onto_the_target():
    receiver = 35e-12
    detector = 1e-9 + receiver + np.arange(30) * PERIOD
    target = 120e-9 - 50e-12
    delay = reference_delay(1e-9, detector, target, PERIOD)
    moved = delay + receiver + np.arange(30) * PERIOD
    assert np.min(np.abs(moved - target)) == pytest.approx(0, abs=1e-15)
    assert 0 <= delay < PERIOD


def test_reference_delay_sign_of_the_shift():
    detector = np.array([10e-9, 10e-9 + PERIOD])
    later = reference_delay(1e-9, detector, 10e-9 + PERIOD + 100e-12, PERIOD)
    earlier = reference_delay(1e-9, detector, 10e-9 + PERIOD - 100e-12, PERIOD)
    assert later == pytest.approx(1.1e-9)
    assert earlier == pytest.approx(0.9e-9)


def test_reference_delay_fails_without_edges():
    with pytest.raises(MeasureError):
        reference_delay(1e-9, [], 10e-9, PERIOD)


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
