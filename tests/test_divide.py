import numpy as np
import pytest

from meas.divide import bisect_edge, cycle_duties, division, phasor, worst_duty
from meas.wave import MeasureError

VDD = 1.2
INPUT = 6e9


def clock(frequency_hz, duty, stop=12e-9, step=1e-12, edge=10e-12, delay=0.0):
    """A trapezoidal CMOS clock with the given high fraction."""
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency_hz) % 1.0
    period = 1 / frequency_hz
    rise = edge / period
    high = duty
    value = np.where(phase < rise, phase / rise,
                     np.where(phase < high, 1.0, np.where(phase < high + rise, 1 - (phase - high) / rise, 0.0)))
    # the edges are centred on the nominal instants
    return time + edge / 2, VDD * value


def test_half_rate_clock_divides():
    time, value = clock(INPUT / 2, 0.5)
    passes, reason, duty = division(time, value, INPUT, VDD, start=2e-9)
    assert passes, reason
    assert duty == pytest.approx(0.5, abs=0.002)


def test_quarter_rate_clock_fails_divide_by_two():
    time, value = clock(INPUT / 4, 0.5)
    passes, reason, _ = division(time, value, INPUT, VDD, start=2e-9)
    assert not passes and "period" in reason


def test_input_rate_clock_fails_divide_by_two():
    time, value = clock(INPUT, 0.5, stop=6e-9)
    passes, _, _ = division(time, value, INPUT, VDD, start=1e-9)
    assert not passes


def test_duty_cycle_of_a_known_clock_and_its_complement():
    time, value = clock(INPUT / 2, 0.40)
    passes, reason, duty = division(time, value, INPUT, VDD, start=2e-9, duty=(0.3, 0.7))
    assert passes, reason
    assert duty == pytest.approx(0.40, abs=0.003)
    passes, _, duty = division(time, VDD - value, INPUT, VDD, start=2e-9, duty=(0.3, 0.7))
    assert duty == pytest.approx(0.60, abs=0.003)


def test_duty_cycle_out_of_range_fails():
    time, value = clock(INPUT / 2, 0.43)
    passes, reason, duty = division(time, value, INPUT, VDD, start=2e-9)
    assert not passes and "duty" in reason
    assert duty == pytest.approx(0.43, abs=0.003)


def test_small_swing_fails():
    time, value = clock(INPUT / 2, 0.5)
    passes, reason, _ = division(time, 0.3 + value / 3, INPUT, VDD, start=2e-9)
    assert not passes and "rail" in reason


def test_one_missing_edge_fails():
    time, value = clock(INPUT / 2, 0.5)
    gap = (time > 6e-9) & (time < 6.5e-9)
    value = np.where(gap, 0.0, value)
    passes, _, _ = division(time, value, INPUT, VDD, start=2e-9)
    assert not passes


def test_worst_duty_in_either_order():
    assert worst_duty([0.48, 0.56, 0.51]) == 0.56
    assert worst_duty([0.56, 0.48, 0.51]) == 0.56
    assert worst_duty([0.53, 0.44]) == 0.44
    assert worst_duty([0.44, 0.53]) == 0.44


def test_cycle_duties_reject_two_falls_in_a_cycle():
    with pytest.raises(MeasureError):
        cycle_duties([0.0, 1.0], [0.3, 0.6])
    assert cycle_duties([0.0, 1.0, 2.0], [0.3, 1.6]) == pytest.approx([0.3, 0.6])


def test_garbled_or_short_input_raises():
    time, value = clock(INPUT / 2, 0.5)
    with pytest.raises(MeasureError):
        division(time, value[:-5], INPUT, VDD, start=2e-9)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        division(time, broken, INPUT, VDD, start=2e-9)
    with pytest.raises(MeasureError):
        division(time[::-1], value, INPUT, VDD, start=2e-9)
    with pytest.raises(MeasureError):
        division(time, value, INPUT, VDD, start=10e-9)
    with pytest.raises(MeasureError):
        division([], [], INPUT, VDD, start=0.0)


def test_phasor_amplitude_and_phase_sign():
    time = np.arange(0, 5e-9, 1e-12)
    lagging = 0.3 * np.cos(2 * np.pi * INPUT * time - np.pi / 3)
    value = phasor(time, lagging, INPUT, start=1e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(-np.pi / 3, abs=1e-3)


def test_phasor_of_a_capacitor_current_gives_its_capacitance():
    time = np.arange(0, 5e-9, 0.5e-12)
    capacitance = 40e-15
    voltage = 0.4 * np.sin(2 * np.pi * INPUT * time)
    current = capacitance * np.gradient(voltage, time)
    admittance = phasor(time, current, INPUT, 1e-9) / phasor(time, voltage, INPUT, 1e-9)
    assert admittance.imag / (2 * np.pi * INPUT) == pytest.approx(capacitance, rel=2e-3)
    assert abs(admittance.real) < 1e-3 * abs(admittance.imag)


def test_phasor_needs_a_whole_cycle():
    with pytest.raises(MeasureError):
        phasor([0.0, 1e-11], [0.0, 1.0], INPUT, start=0.0)


@pytest.mark.parametrize("low, high", [(3, 17), (0, 20), (10, 10), (5, 12)])
def test_bisection_finds_both_edges_of_a_passing_band(low, high):
    calls = []

    def passes(index):
        calls.append(index)
        return low <= index <= high

    start = (low + high) // 2
    top, up_calls = bisect_edge(passes, start, 20)
    bottom, down_calls = bisect_edge(passes, start, 0)
    assert (bottom, top) == (low, high)
    assert up_calls + down_calls == len(calls)
    assert up_calls <= 6 and down_calls <= 6
