import math

import numpy as np
import pytest

from meas.model import (BalanceOutside, Tuning, code_tuning, edge_delay, filter_fit, first_lock, gain_curve, line_pole, lock_time, pump_charge,
                        pump_table, relock_times, settling, shunt_capacitance, trailing_delay, trip, tuning_fit)
from meas.wave import MeasureError, read_wrdata

FREQUENCIES = np.logspace(5, 7, 21)


def admittance(r, c1, c2, frequencies=FREQUENCIES):
    s = 2j * math.pi * frequencies
    return s * c2 + 1 / (r + 1 / (s * c1))


def test_read_table_by_name(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" frequency  real(i(v1))  imag(i(v1))\n 1e3 1 2\n 1e4 3 4\n")
    table = read_wrdata(path, "frequency")
    assert list(table["imag(i(v1))"]) == [2, 4]


@pytest.mark.parametrize("text", ["", " time x\n 0 1\n 1 2\n", " frequency x\n 1 2\n 2\n", " frequency x\n 1 abc\n 2 3\n",
                                  " frequency x\n 1 2\n"])
def test_read_table_fails_on_a_garbled_file(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, "frequency")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "missing.txt", "frequency")


def test_pump_table_keeps_a_good_table_and_catches_crossed_signs():
    grid = np.round(np.arange(0.1, 1.101, 0.1), 3)
    up = np.full(11, 420e-6)
    down = np.full(11, 430e-6)
    assert pump_table(grid, up, down)[1][5] == 420e-6
    with pytest.raises(MeasureError):
        pump_table(grid, -up, down)
    with pytest.raises(MeasureError):
        pump_table(grid, up, -down)
    sagging = up.copy()
    sagging[4] = 100e-6
    with pytest.raises(MeasureError):
        pump_table(grid, sagging, down)
    with pytest.raises(MeasureError):
        pump_table(grid[::-1], up, down)


def test_filter_fit_recovers_r_c1_and_c2():
    r, c1, c2 = filter_fit(FREQUENCIES, admittance(29.4e3, 8.02e-12, 0.365e-12))
    assert r == pytest.approx(29.4e3, rel=1e-3)
    assert c1 == pytest.approx(8.02e-12, rel=1e-3)
    assert c2 == pytest.approx(0.365e-12, rel=1e-3)
    # twice the resistor shows as twice
    assert filter_fit(FREQUENCIES, admittance(58.8e3, 8.02e-12, 0.365e-12))[0] == pytest.approx(58.8e3, rel=1e-3)


def test_filter_fit_fails_on_what_is_no_such_filter():
    with pytest.raises(MeasureError):
        filter_fit(FREQUENCIES[:4], admittance(30e3, 8e-12, 0.4e-12)[:4])
    with pytest.raises(MeasureError):
        filter_fit(FREQUENCIES, -admittance(30e3, 8e-12, 0.4e-12))
    resistor_only = np.full(len(FREQUENCIES), 1 / 30e3) + 1e-18j
    with pytest.raises(MeasureError):
        filter_fit(FREQUENCIES, resistor_only)
    garbled = admittance(30e3, 8e-12, 0.4e-12)
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        filter_fit(FREQUENCIES, garbled)


def test_shunt_capacitance_beside_a_known_branch():
    frequencies = np.logspace(6, 7.5, 16)
    total = admittance(30e3, 8e-12, 0.54e-12, frequencies)
    value, spread = shunt_capacitance(frequencies, total, 30e3, 8e-12, 1e6, 3e7)
    assert value == pytest.approx(0.54e-12, rel=1e-6)
    assert spread < 1e-18
    assert shunt_capacitance(frequencies, admittance(30e3, 8e-12, 1.08e-12, frequencies), 30e3, 8e-12, 1e6, 3e7)[0] \
        == pytest.approx(1.08e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        shunt_capacitance(frequencies, total, 30e3, 8e-12, 1e9, 2e9)


def test_line_pole_of_a_first_order_lag():
    frequencies = np.logspace(3, 9, 61)
    assert line_pole(frequencies, 1 / (1 + 1j * frequencies / 50e6)) == pytest.approx(50e6, rel=0.02)
    assert line_pole(frequencies, 1 / (1 + 1j * frequencies / 5e9)) == pytest.approx(5e9, rel=0.02)
    assert line_pole(frequencies, np.ones(61) + 0j) == math.inf
    with pytest.raises(MeasureError):
        line_pole(frequencies, 0.5 / (1 + 1j * frequencies / 50e6))
    with pytest.raises(MeasureError):
        line_pole(frequencies, 1 + 1j * frequencies / 5e9)


def test_edge_delay_from_causes_to_effects():
    causes = np.arange(10) * 5.333e-9
    assert edge_delay(causes, causes + 121e-12) == pytest.approx(121e-12)
    assert edge_delay(causes, np.concatenate([causes + 100e-12, causes + 300e-12])) == pytest.approx(100e-12)
    with pytest.raises(MeasureError):
        edge_delay(causes, causes - 1e-9)
    with pytest.raises(MeasureError):
        edge_delay(causes, causes + 4e-9)


def test_settling_of_a_rising_current():
    time = np.linspace(0, 12e-6, 1201)
    current = 50e-6 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 0.1e-6))
    settled, final = settling(time, current, 0.01, 10e-6)
    assert final == pytest.approx(50e-6, rel=1e-6)
    assert settled == pytest.approx(1e-6 + 0.1e-6 * math.log(100), abs=2e-8)
    assert settling(time, -current, 0.01, 10e-6)[0] == pytest.approx(settled)
    with pytest.raises(MeasureError):
        settling(time, current * (1 + 0.1 * (time > 11e-6)), 0.01, 10e-6)
    with pytest.raises(MeasureError):
        settling(time, current, 0.01, 13e-6)


def test_lock_time_is_the_last_rise():
    time = np.linspace(0, 20e-6, 2001)
    lock = ((time > 5e-6) & (time < 6e-6)) | (time > 14e-6)
    assert lock_time(time, lock.astype(float), 0.5) == pytest.approx(14e-6, abs=1e-8)
    with pytest.raises(MeasureError):
        lock_time(time, (time < 10e-6).astype(float), 0.5)
    with pytest.raises(MeasureError):
        lock_time(time, np.zeros(2001), 0.5)


TRUE = Tuning(6e9, 16, 1.0016, 0.014, (0.001, 0, 0, 0, 0.0005, 0, 0), 0.01, 0.0111, -0.4, 0.3, 0.375, 0.625, 1.2)


def points(tuning, bands=(13, 14, 15, 17, 18, 19)):
    rows = [(16, 7, v, False, tuning.frequency(16, 7, v)) for v in (0.42, 0.51, 0.6, 0.69, 0.78)]
    rows += [(16, 7, v, True, tuning.frequency(16, 7, v, True)) for v in (0.42, 0.6, 0.78)]
    rows.append((16, 6, 0.6, False, tuning.frequency(16, 6, 0.6)))
    rows += [(band, 7, 0.6, False, tuning.frequency(band, 7, 0.6)) for band in bands]
    return rows


def test_tuning_fit_reproduces_frequencies_and_gains():
    fit = tuning_fit(points(TRUE), 16, 1.2, 0.375, 0.625)
    for band in (13, 16, 19):
        assert fit.frequency(band, 7, 0.6) == pytest.approx(TRUE.frequency(band, 7, 0.6), abs=0.2e6)
    assert fit.frequency(16, 3, 0.6) - fit.frequency(16, 4, 0.6) == pytest.approx(
        TRUE.frequency(16, 3, 0.6) - TRUE.frequency(16, 4, 0.6), rel=0.05)
    for vctrl in (0.42, 0.6, 0.78):
        assert fit.gain(16, 7, vctrl) == pytest.approx(TRUE.gain(16, 7, vctrl), rel=0.03)
        assert fit.gain(16, 7, vctrl, True) == pytest.approx(TRUE.gain(16, 7, vctrl, True), rel=0.03)
    # a line with measured corrections near the centre, the line alone beyond
    assert fit.frequency(2, 7, 0.6) == pytest.approx(TRUE.frequency(2, 7, 0.6), rel=0.01)


def test_tuning_fit_sees_a_doubled_band_step():
    steep = Tuning(6e9, 16, 1.0016, 0.028, (0,) * 7, 0.01, 0.0111, -0.4, 0.3, 0.375, 0.625, 1.2)
    fit = tuning_fit(points(steep), 16, 1.2, 0.375, 0.625)
    assert fit.cap_band == pytest.approx(0.028, rel=0.01)


def test_tuning_fit_fails_on_missing_or_falling_points():
    rows = points(TRUE)
    with pytest.raises(MeasureError):
        tuning_fit([row for row in rows if row[1] == 7], 16, 1.2, 0.375, 0.625)
    with pytest.raises(MeasureError):
        tuning_fit([row for row in rows if row[0] == 16], 16, 1.2, 0.375, 0.625)
    falling = [(band, count, vctrl, mode, 12e9 - frequency) for band, count, vctrl, mode, frequency in rows]
    with pytest.raises(MeasureError):
        tuning_fit(falling, 16, 1.2, 0.375, 0.625)
    with pytest.raises(MeasureError):
        tuning_fit(rows[:-1] + [(16, 7, 0.6, False, float("nan"))], 16, 1.2, 0.375, 0.625)
    with pytest.raises(MeasureError):
        tuning_fit(rows + [(25, 7, 0.6, False, 6.4e9)], 16, 1.2, 0.375, 0.625)


def test_gain_curve_of_a_known_quadratic():
    controls = np.array([0.42, 0.51, 0.6, 0.69, 0.78])
    frequencies = 6e9 + 30e6 * (controls - 0.6) - 20e6 * (controls - 0.6) ** 2
    gains = gain_curve(controls, frequencies, [0.42, 0.6, 0.78])
    assert gains == pytest.approx([30e6 + 7.2e6, 30e6, 30e6 - 7.2e6], rel=1e-6)
    assert gain_curve(controls[::-1], frequencies[::-1], [0.42])[0] == pytest.approx(37.2e6, rel=1e-6)
    assert gain_curve([0.42, 0.78], [5.99e9, 6.0e9], [0.6])[0] == pytest.approx(10e6 / 0.36, rel=1e-9)


def test_gain_curve_fails_on_falling_or_missing_points():
    with pytest.raises(MeasureError):
        gain_curve([0.42, 0.6, 0.78], [6.01e9, 6.0e9, 5.99e9], [0.6])
    with pytest.raises(MeasureError):
        gain_curve([0.6], [6e9], [0.6])
    with pytest.raises(MeasureError):
        gain_curve([0.42, 0.6, 0.78], [6e9, float("nan"), 6.01e9], [0.6])


def test_tuning_fit_without_fallback_points_keeps_the_segmented_gain():
    rows = [row for row in points(TRUE) if not row[3]]
    fit = tuning_fit(rows, 16, 1.2, 0.375, 0.625)
    assert fit.gain(16, 7, 0.6) == pytest.approx(TRUE.gain(16, 7, 0.6), rel=0.03)
    assert fit.frequency(16, 6, 0.6) == pytest.approx(TRUE.frequency(16, 6, 0.6), abs=0.3e6)


def test_trip_points_of_a_comparator_with_hysteresis():
    up = np.linspace(0.3, 0.9, 601)
    down = up[::-1]
    rising = np.where(up > 0.785, 1.2, 0.0)
    falling = np.where(down > 0.775, 1.2, 0.0)
    assert trip(up, rising, 0.6, "rise") == pytest.approx(0.785, abs=1e-3)
    assert trip(down, falling, 0.6, "fall") == pytest.approx(0.775, abs=1e-3)
    with pytest.raises(MeasureError):
        trip(up, rising, 0.6, "fall")
    with pytest.raises(MeasureError):
        trip(up, np.where((up > 0.5) & (up < 0.6) | (up > 0.7), 1.2, 0.0), 0.6, "rise")


def test_code_tuning_reproduces_its_codes():
    rows = [(16, 3, v, False, TRUE.frequency(16, 3, v)) for v in (0.45, 0.6, 0.75)]
    fit = code_tuning(rows, 16, 3, 1.2, 0.375, 0.625)
    for vctrl in (0.45, 0.55, 0.7):
        assert fit.frequency(16, 3, vctrl) == pytest.approx(TRUE.frequency(16, 3, vctrl), abs=0.05e6)
        assert fit.gain(16, 3, vctrl) == pytest.approx(TRUE.gain(16, 3, vctrl), rel=0.03)


def test_code_tuning_fails_on_missing_foreign_or_falling_points():
    rows = [(16, 3, v, False, TRUE.frequency(16, 3, v)) for v in (0.45, 0.6, 0.75)]
    with pytest.raises(MeasureError):
        code_tuning(rows[:2], 16, 3, 1.2, 0.375, 0.625)
    with pytest.raises(MeasureError):
        code_tuning(rows + [(17, 3, 0.6, False, 6.1e9)], 16, 3, 1.2, 0.375, 0.625)
    with pytest.raises(MeasureError):
        code_tuning([(b, c, v, m, 12e9 - f) for b, c, v, m, f in rows], 16, 3, 1.2, 0.375, 0.625)
    with pytest.raises(MeasureError):
        code_tuning(rows[:2] + [(16, 3, 0.75, False, float("nan"))], 16, 3, 1.2, 0.375, 0.625)


def test_pump_charge_gives_each_side_its_gain_and_the_balance():
    # 0.5 fC a ps of up, 0.45 of down, 1 fC of up in step: balance at -1/0.45 ps
    offsets = (-30e-12, 0.0, 30e-12)
    charges = (1e-15 - 0.45e-3 * 30e-12, 1e-15, 1e-15 + 0.5e-3 * 30e-12)
    up, down, balance = pump_charge(offsets, charges, 0.5e-3, 0.5e-3)
    assert up == pytest.approx(1.0, rel=1e-6)
    assert down == pytest.approx(0.9, rel=1e-6)
    assert balance == pytest.approx(-1e-15 / 0.45e-3, rel=1e-6)
    # down charge in step: the balance lies on the late side, at the up rate
    _, _, late = pump_charge(offsets, [value - 2e-15 for value in charges], 0.5e-3, 0.5e-3)
    assert late == pytest.approx(1e-15 / 0.5e-3, rel=1e-6)


def test_pump_charge_gives_the_estimate_of_a_far_balance_and_finds_it_when_centred_there():
    # up 0.2 fC a ps, down 0.3: 100 fC of down charge in step balances 500 ps late, 100 fC of up 333 ps early
    offsets = (-30e-12, 0.0, 30e-12)
    late = (-100e-15 - 0.3e-3 * 30e-12, -100e-15, -100e-15 + 0.2e-3 * 30e-12)
    with pytest.raises(BalanceOutside) as outside:
        pump_charge(offsets, late, 0.4e-3, 0.4e-3)
    assert outside.value.estimate == pytest.approx(500e-12, rel=1e-6)
    early = (100e-15 - 0.3e-3 * 30e-12, 100e-15, 100e-15 + 0.2e-3 * 30e-12)
    with pytest.raises(BalanceOutside) as outside:
        pump_charge(offsets, early, 0.4e-3, 0.4e-3)
    assert outside.value.estimate == pytest.approx(-100e-15 / 0.3e-3, rel=1e-6)
    # centred at 490 ps, where only the up pulse's width moves: both sides at the up rate
    centred = (470e-12, 490e-12, 510e-12)
    charges = [0.2e-3 * (offset - 500e-12) for offset in centred]
    up, down, balance = pump_charge(centred, charges, 0.4e-3, 0.2e-3)
    assert balance == pytest.approx(500e-12, rel=1e-6)
    assert up == pytest.approx(0.5, rel=1e-6)
    assert down == pytest.approx(1.0, rel=1e-6)


def test_pump_charge_fails_on_swapped_or_garbled_inputs():
    offsets = (-30e-12, 0.0, 30e-12)
    charges = (-14e-15, 1e-15, 16e-15)
    with pytest.raises(MeasureError):
        pump_charge(offsets, charges[::-1], 0.5e-3, 0.5e-3)
    with pytest.raises(MeasureError):
        pump_charge(offsets[::-1], charges, 0.5e-3, 0.5e-3)
    with pytest.raises(MeasureError):
        pump_charge(offsets, charges[:2], 0.5e-3, 0.5e-3)
    with pytest.raises(MeasureError):
        pump_charge(offsets, (charges[0], float("nan"), charges[2]), 0.5e-3, 0.5e-3)
    with pytest.raises(MeasureError):
        pump_charge(offsets, charges, 0.0, 0.5e-3)
    with pytest.raises(MeasureError):
        pump_charge((-30e-12, 30e-12, 30e-12), charges, 0.5e-3, 0.5e-3)


def test_trailing_delay_of_a_divided_edge():
    causes = np.arange(4) * 5.33e-9 + 2e-9
    # a divide-by-2 output rises 97 ps after every other input edge, and once before any input edge
    assert trailing_delay(causes, causes[::2] + 97e-12) == pytest.approx(97e-12)
    assert trailing_delay(causes, np.concatenate([[1e-9], causes[1::2] + 97e-12])) == pytest.approx(97e-12)
    # the effect before its cause (a swapped edge) reads as the previous cause's, over half a period late
    with pytest.raises(MeasureError, match="half a period"):
        trailing_delay(causes, causes[1:] - 50e-12)
    with pytest.raises(MeasureError):
        trailing_delay(causes, causes[:1] - 1e-9)
    with pytest.raises(MeasureError):
        trailing_delay(causes[:1], causes[:1] + 1e-10)


def relock_wave(step_at=13e-6, lost_at=14e-6, again_at=25e-6, end=26e-6, step=-0.02):
    time = np.linspace(0, end, 26001)
    lock = ((time > 12e-6) & (time < lost_at)) | (time > again_at)
    return time, lock.astype(float), np.where(time > step_at, step, 0.0)


def test_relock_times_of_a_known_run():
    time, lock, step = relock_wave()
    stepped, lost, again = relock_times(time, lock, step, 0.5)
    assert stepped == pytest.approx(13e-6, abs=2e-9)
    assert lost == pytest.approx(14e-6, abs=2e-9)
    assert again == pytest.approx(25e-6, abs=2e-9)
    assert first_lock(time, lock, 0.5) == pytest.approx(12e-6, abs=2e-9)
    # a step up reads the same
    assert relock_times(time, lock, -step, 0.5)[0] == pytest.approx(13e-6, abs=2e-9)


def test_relock_times_that_did_not_come():
    time, lock, step = relock_wave()
    with pytest.raises(MeasureError, match="never stepped"):
        relock_times(time, lock, np.zeros_like(time), 0.5)
    held = ((time > 12e-6)).astype(float)
    with pytest.raises(MeasureError, match="held through"):
        relock_times(time, held, step, 0.5)
    with pytest.raises(MeasureError, match="not set again"):
        relock_times(*relock_wave(again_at=27e-6), 0.5)
    with pytest.raises(MeasureError, match="one length"):
        relock_times(time, lock[:-1], step, 0.5)
    assert first_lock(time, np.zeros_like(time), 0.5) is None
