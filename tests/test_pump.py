import math
from pathlib import Path

import numpy as np
import pytest

from meas.pump import (balance_offset, charge_per_cycle, edge_times, fundamental, gain, kick_decay_ratio,
                        latest_pulse_end, overlap, spur_dbc, worst_mismatch)
from meas.wave import MeasureError, read_wrdata

PERIOD = 1 / 187.5e6
CASES = Path(__file__).resolve().parent / "cases"


def pump_pulses(net, cycles=12):
    """Up and down pulses of 430 uA with 20 ps edges each cycle, the up pulse longer by `net` of charge, on
    uneven time points that hold every corner."""
    width = net / 430e-6
    up = [0.1e-9, 0.12e-9, 0.3e-9 + width, 0.32e-9 + width]
    down = [0.1e-9, 0.12e-9, 0.3e-9, 0.32e-9]
    phase = np.unique(np.concatenate([np.arange(0, 0.6e-9, 7e-12), np.arange(0.6e-9, PERIOD, 37e-12), up, down]))
    time = np.concatenate([cycle * PERIOD + phase for cycle in range(cycles)] + [[cycles * PERIOD]])
    within = np.mod(time, PERIOD)
    shape = [0.0, 430e-6, 430e-6, 0.0]
    return time, np.interp(within, up, shape) - np.interp(within, down, shape)


def test_charge_per_cycle_of_known_pulses():
    for net in (2e-15, -0.5e-15):
        time, current = pump_pulses(net)
        edges = np.arange(13) * PERIOD
        assert charge_per_cycle(time, current, edges, 4) == pytest.approx(net, abs=1e-19)


def test_charge_per_cycle_counts_the_last_cycles():
    time, current = pump_pulses(1e-15)
    current[time < 6 * PERIOD] += 1e-6
    edges = np.arange(13) * PERIOD
    assert charge_per_cycle(time, current, edges, 4) == pytest.approx(1e-15, abs=1e-19)


def test_charge_per_cycle_rejects_bad_input():
    time, current = pump_pulses(1e-15)
    edges = np.arange(13) * PERIOD
    with pytest.raises(MeasureError):
        charge_per_cycle(time, current, np.arange(3) * PERIOD, 4)
    with pytest.raises(MeasureError):
        charge_per_cycle(time, current, np.arange(20, 40) * PERIOD, 4)
    with pytest.raises(MeasureError):
        charge_per_cycle(time, current[:-3], edges, 4)
    garbled = current.copy()
    garbled[100] = float("nan")
    with pytest.raises(MeasureError):
        charge_per_cycle(time, garbled, edges, 4)
    with pytest.raises(MeasureError):
        charge_per_cycle(time[::-1], current, edges, 4)
    with pytest.raises(MeasureError):
        charge_per_cycle(time, current, edges, 0)


def test_balance_offset_in_either_order():
    offsets = [-10e-12, 10e-12, 30e-12]
    charges = [0.41e-15 * (offset * 1e12 - 7) for offset in offsets]
    assert balance_offset(offsets, charges) == pytest.approx(7e-12, abs=1e-16)
    assert balance_offset(offsets[::-1], charges[::-1]) == pytest.approx(7e-12, abs=1e-16)
    late = [0.41e-15 * (offset * 1e12 + 4) for offset in offsets]
    assert balance_offset(offsets, late) == pytest.approx(-4e-12, abs=1e-16)


def test_balance_offset_rejects_a_falling_fit():
    with pytest.raises(MeasureError):
        balance_offset([-10e-12, 10e-12], [4e-15, -4e-15])


def test_balance_offset_rejects_bad_input():
    with pytest.raises(MeasureError):
        balance_offset([10e-12], [1e-15])
    with pytest.raises(MeasureError):
        balance_offset([10e-12, 10e-12], [1e-15, 2e-15])
    with pytest.raises(MeasureError):
        balance_offset([-10e-12, 10e-12], [float("nan"), 2e-15])
    with pytest.raises(MeasureError):
        balance_offset([-10e-12, 10e-12], [5e-15, 5.0001e-15])


def pulses(low_from, low_to, high_from, high_to, cycles=4):
    """An active-low up drive and an active-high down drive, repeating each reference period."""
    time = np.arange(0, cycles * PERIOD, 1e-12)
    phase = np.mod(time, PERIOD)
    up_on = np.where((phase >= low_from) & (phase < low_to), 0.0, 1.2)
    down_on = np.where((phase >= high_from) & (phase < high_to), 1.2, 0.0)
    return time, up_on, down_on


def test_overlap_of_known_pulses():
    time, up_on, down_on = pulses(1.00e-9, 1.30e-9, 1.10e-9, 1.35e-9)
    assert overlap(time, up_on, down_on, 0.6) == pytest.approx(0.20e-9, abs=2e-12)


def test_overlap_reads_the_up_drive_as_active_low():
    time, up_on, down_on = pulses(1.00e-9, 1.30e-9, 1.10e-9, 1.35e-9)
    assert overlap(time, 1.2 - up_on, down_on, 0.6) == pytest.approx(0.05e-9, abs=2e-12)


def test_overlap_counts_only_pulses_after_the_start():
    time, up_on, down_on = pulses(1.00e-9, 1.30e-9, 1.10e-9, 1.35e-9)
    up_on[time < PERIOD] = 1.2
    assert overlap(time, up_on, down_on, 0.6, start=PERIOD) == pytest.approx(0.20e-9, abs=2e-12)


def test_overlap_is_interpolated_between_time_points():
    time = np.arange(0, 3 * PERIOD, 7e-12)
    phase = np.mod(time, PERIOD)
    up_on = np.interp(phase, [1.00e-9, 1.02e-9, 1.30e-9, 1.32e-9], [1.2, 0.0, 0.0, 1.2])
    down_on = np.interp(phase, [1.10e-9, 1.12e-9, 1.35e-9, 1.37e-9], [0.0, 1.2, 1.2, 0.0])
    assert overlap(time, up_on, down_on, 0.6) == pytest.approx(0.20e-9, abs=0.01e-12)


def test_overlap_fails_without_common_time():
    time, up_on, down_on = pulses(1.0e-9, 1.2e-9, 2.0e-9, 2.2e-9)
    with pytest.raises(MeasureError):
        overlap(time, up_on, down_on, 0.6)


def test_latest_pulse_end_of_known_pulses():
    # the up drive is low from 1.00 to 1.30 ns of each period and the down drive high from 1.10 to 1.35 ns, on edges
    # at 0.95 ns of each period: the down pulse ends last, 0.40 ns after its edge
    time, up_on, down_on = pulses(1.00e-9, 1.30e-9, 1.10e-9, 1.35e-9)
    edges = 0.95e-9 + np.arange(4) * PERIOD
    assert latest_pulse_end(time, up_on, down_on, 0.6, edges) == pytest.approx(0.40e-9, abs=2e-12)


def test_latest_pulse_end_takes_the_later_drive_in_either_order():
    edges = 0.95e-9 + np.arange(4) * PERIOD
    time, up_on, down_on = pulses(1.00e-9, 1.50e-9, 1.10e-9, 1.35e-9)
    assert latest_pulse_end(time, up_on, down_on, 0.6, edges) == pytest.approx(0.55e-9, abs=2e-12)
    time, up_on, down_on = pulses(1.00e-9, 1.35e-9, 1.10e-9, 1.50e-9)
    assert latest_pulse_end(time, up_on, down_on, 0.6, edges) == pytest.approx(0.55e-9, abs=2e-12)


def test_latest_pulse_end_counts_from_the_edge_before_each_pulse():
    # a later cycle's pulse that ends later counts from its own edge, not the first
    time, up_on, down_on = pulses(1.00e-9, 1.30e-9, 1.10e-9, 1.35e-9)
    phase = np.mod(time, PERIOD)
    down_on[(time > 2 * PERIOD) & (phase >= 1.35e-9) & (phase < 1.45e-9)] = 1.2
    edges = 0.95e-9 + np.arange(4) * PERIOD
    assert latest_pulse_end(time, up_on, down_on, 0.6, edges) == pytest.approx(0.50e-9, abs=2e-12)
    # pulses that end before the first edge, as at the detector's enable, do not count
    assert latest_pulse_end(time, up_on, down_on, 0.6, edges[3:]) == pytest.approx(0.50e-9, abs=2e-12)
    early = down_on.copy()
    early[(time > 0.2e-9) & (time < 0.9e-9)] = 1.2
    assert latest_pulse_end(time, up_on, early, 0.6, edges) == pytest.approx(0.50e-9, abs=2e-12)


def test_latest_pulse_end_rejects_bad_input():
    time, up_on, down_on = pulses(1.00e-9, 1.30e-9, 1.10e-9, 1.35e-9)
    edges = 0.95e-9 + np.arange(4) * PERIOD
    with pytest.raises(MeasureError):
        latest_pulse_end(time, up_on, np.zeros_like(time), 0.6, edges[4:])
    with pytest.raises(MeasureError):
        latest_pulse_end(time, np.full_like(time, 1.2), np.zeros_like(time), 0.6, edges)
    with pytest.raises(MeasureError):
        latest_pulse_end(time, up_on[:-3], down_on, 0.6, edges)
    garbled = down_on.copy()
    garbled[500] = float("nan")
    with pytest.raises(MeasureError):
        latest_pulse_end(time, up_on, garbled, 0.6, edges)
    with pytest.raises(MeasureError):
        latest_pulse_end(time[::-1], up_on, down_on, 0.6, edges)
    with pytest.raises(MeasureError):
        latest_pulse_end(time, up_on, down_on, 0.6, edges[::-1])


def test_fundamental_of_a_known_ripple():
    time = np.arange(0, 10 * PERIOD, 2e-12)
    value = 0.6 + 1e-3 * time / PERIOD + 2e-3 * np.sin(2 * np.pi * time / PERIOD + 0.3) \
        + 5e-3 * np.sin(4 * np.pi * time / PERIOD)
    assert fundamental(time, value, 187.5e6, 6) == pytest.approx(2e-3, rel=1e-3)


def test_fundamental_ignores_other_harmonics():
    time = np.arange(0, 10 * PERIOD, 2e-12)
    value = 5e-3 * np.sin(4 * np.pi * time / PERIOD)
    assert fundamental(time, value, 187.5e6, 6) < 1e-6


def test_fundamental_needs_whole_periods():
    time = np.arange(0, 3 * PERIOD, 2e-12)
    with pytest.raises(MeasureError):
        fundamental(time, np.sin(2 * np.pi * time / PERIOD), 187.5e6, 6)


def test_spur_of_a_known_ripple():
    assert spur_dbc(30e6, 0.5e-3, 187.5e6) == pytest.approx(20 * math.log10(4e-5), abs=1e-9)
    assert spur_dbc(30e6, 1e-3, 187.5e6) - spur_dbc(30e6, 0.5e-3, 187.5e6) == pytest.approx(6.0206, abs=1e-4)


def test_spur_rejects_bad_input():
    for kvco, ripple in ((0.0, 1e-3), (30e6, 0.0), (-30e6, 1e-3)):
        with pytest.raises(MeasureError):
            spur_dbc(kvco, ripple, 187.5e6)


def test_gain_of_two_points():
    assert gain((6.000e9, 6.003e9), (0.55, 0.65)) == pytest.approx(30e6, rel=1e-9)
    assert gain((6.003e9, 6.000e9), (0.65, 0.55)) == pytest.approx(30e6, rel=1e-9)


def test_gain_rejects_a_falling_or_flat_curve():
    with pytest.raises(MeasureError):
        gain((6.003e9, 6.000e9), (0.55, 0.65))
    with pytest.raises(MeasureError):
        gain((6.0e9, 6.1e9), (0.6, 0.6))


def test_edge_times_need_enough_edges():
    time = np.arange(0, 3 * PERIOD, 2e-12)
    clock = np.where(np.mod(time, PERIOD) < PERIOD / 2, 1.2, 0.0)
    assert len(edge_times(time, clock, 0.6, 2)) == 2
    with pytest.raises(MeasureError):
        edge_times(time, clock, 0.6, 12)


def test_garbled_lock_waveform_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "pump_lock_garbled.txt")
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "pump_lock_missing.txt")


def kicked(decay, frequency=200e6, kick=10e-9):
    """A ringing of 0.5 mV at 200 MHz after a kick at 10 ns with time constant `decay` (a negative one grows),
    sampled unevenly as a simulator does."""
    time = np.concatenate([np.arange(0, 12e-9, 2e-12), np.arange(12e-9, 40e-9, 7e-12)])
    after = np.clip(time - kick, 0, None)
    return time, 0.6 + 0.5e-3 * np.exp(-after / decay) * np.sin(2 * np.pi * frequency * after)


def test_kick_decay_ratio_of_a_known_ringing():
    for decay in (4e-9, 8e-9):
        time, value = kicked(decay)
        assert kick_decay_ratio(time, value, 10e-9, 5e-9, 10e-9) == pytest.approx(math.exp(10e-9 / decay), rel=1e-3)


def test_kick_decay_ratio_of_a_growing_ringing_is_below_one():
    time, value = kicked(-12e-9)
    assert kick_decay_ratio(time, value, 10e-9, 5e-9, 10e-9) == pytest.approx(math.exp(-10 / 12), rel=1e-3)


def test_kick_decay_ratio_counts_from_the_level_before_the_kick():
    time, value = kicked(4e-9)
    shifted = value + np.where(time > 10e-9, 1e-3, 0.0)
    assert kick_decay_ratio(time, shifted, 10e-9, 5e-9, 10e-9) < 2


def test_kick_decay_ratio_rejects_bad_input():
    time, value = kicked(4e-9)
    with pytest.raises(MeasureError):
        kick_decay_ratio(time, value, 10e-9, 5e-9, 30e-9)
    with pytest.raises(MeasureError):
        kick_decay_ratio(time, 0.6 + 0 * time, 10e-9, 5e-9, 10e-9)
    garbled = value.copy()
    garbled[3000] = float("nan")
    with pytest.raises(MeasureError):
        kick_decay_ratio(time, garbled, 10e-9, 5e-9, 10e-9)
    with pytest.raises(MeasureError):
        kick_decay_ratio(time[::-1], value, 10e-9, 5e-9, 10e-9)
    with pytest.raises(MeasureError):
        kick_decay_ratio(time, value[:-5], 10e-9, 5e-9, 10e-9)


def test_worst_mismatch_over_the_window():
    grid = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
    down = [400e-6] * 7
    up = [300e-6, 404e-6, 398e-6, 410e-6, 401e-6, 399e-6, 500e-6]
    mismatch, level = worst_mismatch(grid, up, down, 0.4, 0.8)
    assert mismatch == pytest.approx(10 / 405, rel=1e-9)
    assert level == pytest.approx(0.6)
    # the same departure with the currents swapped is as large, of the other sign
    mismatch, level = worst_mismatch(grid, down, up, 0.4, 0.8)
    assert mismatch == pytest.approx(-10 / 405, rel=1e-9)
    assert level == pytest.approx(0.6)
    # a low up current ahead of a high one is still the worst when larger
    up = [400e-6, 370e-6, 400e-6, 420e-6, 400e-6, 400e-6, 400e-6]
    assert worst_mismatch(grid, up, down, 0.4, 0.8) == pytest.approx((-30 / 385, 0.4), rel=1e-9)
    assert worst_mismatch(grid[::-1], up[::-1], down, 0.4, 0.8) == pytest.approx((-30 / 385, 0.4), rel=1e-9)


def test_half_an_up_current_reads_as_two_thirds():
    mismatch, _ = worst_mismatch([0.6], [200e-6], [400e-6], 0.4, 0.8)
    assert mismatch == pytest.approx(-2 / 3, rel=1e-9)


def test_worst_mismatch_rejects_bad_input():
    with pytest.raises(MeasureError):
        worst_mismatch([0.4, 0.5], [1e-4], [1e-4, 1e-4], 0.4, 0.8)
    with pytest.raises(MeasureError):
        worst_mismatch([0.4, 0.5], [1e-4, float("nan")], [1e-4, 1e-4], 0.4, 0.8)
    with pytest.raises(MeasureError):
        worst_mismatch([0.1, 0.2], [1e-4, 1e-4], [1e-4, 1e-4], 0.4, 0.8)
    with pytest.raises(MeasureError):
        worst_mismatch([0.4, 0.5], [0.0, 1e-4], [1e-4, 1e-4], 0.4, 0.8)
