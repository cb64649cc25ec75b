import numpy as np
import pytest

from meas.tuning import PeakOutsideSweep, band_overlap, code_overlap, gain_at, nearest_code, peak_gain_control, settled_frequency
from meas.wave import MeasureError


def tank(frequency_hz, amplitude, stop=4e-9, step=3.3e-12, rise_time=None):
    """Differential tank voltages around 0.5 V, optionally still growing with a time constant."""
    time = np.arange(0, stop, step)
    envelope = np.full_like(time, amplitude) if rise_time is None else amplitude * (1 - np.exp(-time / rise_time))
    half = envelope / 2 * np.sin(2 * np.pi * frequency_hz * time)
    return time, 0.5 + half, 0.5 - half


def test_settled_frequency_of_a_known_tank():
    time, plus, minus = tank(5.937e9, 1.0)
    assert settled_frequency(time, plus, minus, 2e-9) == pytest.approx(5.937e9, rel=1e-4)


def test_settled_frequency_sign_of_the_difference_does_not_matter():
    time, plus, minus = tank(6.2e9, 0.9)
    assert settled_frequency(time, minus, plus, 2e-9) == pytest.approx(6.2e9, rel=1e-4)


def test_settled_frequency_refuses_a_growing_tank():
    time, plus, minus = tank(6e9, 1.0, rise_time=2e-9)
    with pytest.raises(MeasureError, match="not settled"):
        settled_frequency(time, plus, minus, 2e-9)


def test_settled_frequency_refuses_a_dead_tank():
    time, plus, minus = tank(6e9, 0.05)
    with pytest.raises(MeasureError, match="not oscillating"):
        settled_frequency(time, plus, minus, 2e-9)


@pytest.mark.parametrize("start", [3.999e-9, 5e-9])
def test_settled_frequency_refuses_too_short_a_run(start):
    time, plus, minus = tank(6e9, 1.0)
    with pytest.raises(MeasureError):
        settled_frequency(time, plus, minus, start)


def test_settled_frequency_refuses_unequal_lengths():
    time, plus, minus = tank(6e9, 1.0)
    with pytest.raises(MeasureError):
        settled_frequency(time, plus[:-1], minus, 2e-9)


def test_band_overlap_known_answer():
    # Steps of 30 MHz; band 1 reaches 15 MHz into band 2 (50%), every other band 45 MHz (150%).
    lowest = np.array([5.40, 5.43, 5.46, 5.49]) * 1e9
    highest = lowest + 75e6
    highest[1] = lowest[2] + 15e6
    assert band_overlap(lowest, highest) == (pytest.approx(50.0), 1)


def test_band_overlap_picks_the_worst_in_either_order():
    lowest = np.array([5.40, 5.43, 5.46]) * 1e9
    first = (lowest + np.array([36e6, 60e6, 60e6]), 0)
    second = (lowest + np.array([60e6, 36e6, 60e6]), 1)
    for highest, band in (first, second):
        percent, worst = band_overlap(lowest, highest)
        assert worst == band
        assert percent == pytest.approx(20.0)


def test_band_overlap_can_be_negative():
    lowest = np.array([5.40, 5.45]) * 1e9
    assert band_overlap(lowest, lowest + 40e6)[0] == pytest.approx(-20.0)


@pytest.mark.parametrize("lowest, highest", [
    ([5.40e9, 5.39e9], [5.50e9, 5.50e9]),
    ([5.40e9, 5.43e9], [5.39e9, 5.50e9]),
    ([5.40e9], [5.50e9]),
    ([5.40e9, 5.43e9], [5.50e9]),
])
def test_band_overlap_refuses_garbled_tables(lowest, highest):
    with pytest.raises(MeasureError):
        band_overlap(lowest, highest)


def s_curve(centre, controls, width=0.08, span=20e6, base=6e9):
    return base + span / (1 + np.exp(-(np.asarray(controls) - centre) / width))


@pytest.mark.parametrize("centre", [0.56, 0.63])
def test_peak_gain_control_finds_the_steepest_point(centre):
    controls = np.arange(0.35, 0.851, 0.05)
    assert peak_gain_control(controls, s_curve(centre, controls)) == pytest.approx(centre, abs=0.01)


def test_peak_gain_control_ignores_small_wobbles():
    controls = np.arange(0.35, 0.851, 0.05)
    wobble = 0.2e6 * np.array([1, -1, 1, -1, 1, -1, 1, -1, 1, -1, 1])
    assert peak_gain_control(controls, s_curve(0.6, controls, width=0.2) + wobble) == pytest.approx(0.6, abs=0.02)


def test_peak_gain_control_refuses_a_peak_outside_the_sweep():
    controls = np.arange(0.35, 0.851, 0.05)
    with pytest.raises(PeakOutsideSweep, match="outside"):
        peak_gain_control(controls, 6e9 - 1e9 * (controls - 1.0) ** 3)


def test_peak_gain_control_refuses_a_gain_minimum():
    controls = np.arange(0.35, 0.851, 0.05)
    with pytest.raises(PeakOutsideSweep, match="no maximum"):
        peak_gain_control(controls, 6e9 + 1e9 * (controls - 0.6) ** 3)


def test_peak_gain_control_refuses_an_unsorted_sweep_as_a_broken_run_not_a_result():
    # the vco bench withholds its figure only for a peak outside the sweep, so a garbled sweep must stay an error
    with pytest.raises(MeasureError) as raised:
        peak_gain_control([0.4, 0.6, 0.5, 0.7], [1.0, 2.0, 3.0, 4.0])
    assert not isinstance(raised.value, PeakOutsideSweep)


def test_gain_at_uses_the_points_either_side():
    controls = [0.45, 0.55, 0.6, 0.65, 0.75]
    frequencies = [6.000e9, 6.002e9, 6.100e9, 6.005e9, 6.010e9]
    assert gain_at(controls, frequencies, 0.6) == pytest.approx(30e6)
    assert gain_at(controls, frequencies, 0.5) == pytest.approx(20e6)


def test_gain_at_sign_follows_the_slope():
    controls = [0.5, 0.6, 0.7]
    assert gain_at(controls, [6.01e9, 6.0e9, 5.99e9], 0.6) == pytest.approx(-100e6)


def test_gain_at_refuses_a_point_outside():
    with pytest.raises(MeasureError):
        gain_at([0.5, 0.6, 0.7], [1.0, 2.0, 3.0], 0.8)


def test_code_overlap_known_answer():
    centre = 6e9 + 10e6 * np.arange(8)
    low, high = centre - 6e6, centre + 6e6
    ratio, code = code_overlap(low, high, centre)
    assert ratio == pytest.approx(1.2)


def test_code_overlap_picks_the_worst_in_either_order():
    centre = 6e9 + 10e6 * np.arange(3)
    for sweeps, expected in (([14e6, 11e6, 14e6], 1), ([11e6, 14e6, 14e6], 0), ([14e6, 14e6, 11e6], 2)):
        low = centre - np.array(sweeps) / 2
        high = centre + np.array(sweeps) / 2
        ratio, code = code_overlap(low, high, centre)
        assert (ratio, code) == (pytest.approx(1.1), expected)


def test_code_overlap_refuses_a_backward_step():
    centre = np.array([6.00e9, 6.01e9, 6.005e9])
    with pytest.raises(MeasureError):
        code_overlap(centre - 6e6, centre + 6e6, centre)


def test_code_overlap_refuses_unequal_lists():
    with pytest.raises(MeasureError):
        code_overlap([1.0, 2.0], [1.5, 2.5, 3.5], [1.2, 2.2])


def test_nearest_code():
    table = {(16, 3): 5.990e9, (16, 4): 6.003e9, (15, 7): 5.9985e9}
    assert nearest_code(table, 6.0e9) == (15, 7)
    assert nearest_code({(16, 3): 5.99e9, (16, 4): 6.01e9}, 6.0e9) == (16, 3)
    assert nearest_code({(16, 4): 6.01e9, (16, 3): 5.99e9}, 6.0e9) == (16, 3)
    with pytest.raises(MeasureError):
        nearest_code({}, 6.0e9)
