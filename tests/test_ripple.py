import numpy as np
import pytest

from meas.ripple import edge_errors, ripple_jitter
from meas.wave import MeasureError

FREQUENCY = 6e9
RIPPLE = 25e6
START = 6e-9


def clean_edges(stop=88e-9):
    return np.arange(0, stop * FREQUENCY) / FREQUENCY + 3e-12


def modulated(edges, amplitude, phase=0.0, harmonic=0.0):
    angle = 2 * np.pi * RIPPLE * edges + phase
    return edges + amplitude * np.sin(angle) + harmonic * np.sin(2 * angle)


def drifting(edges):
    # a settling term of 5 ns and a bow of 4 ps over the window, as the fallback runs show
    window = (edges - START) / 82e-9
    return edges + 6e-12 * np.exp(-(edges - START) / 5e-9) - 16e-12 * window * (1 - window) + 3e-5 * edges


@pytest.mark.parametrize("phase", [0.0, 0.7, np.pi / 2, 2.5])
def test_sinusoidal_shift_gives_twice_its_amplitude(phase):
    peak_to_peak, frequency = ripple_jitter(modulated(clean_edges(), 2e-12, phase), RIPPLE, START)
    assert peak_to_peak == pytest.approx(4e-12, rel=0.03)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-5)


def test_clock_without_ripple_reads_zero():
    peak_to_peak, frequency = ripple_jitter(clean_edges() * 1.001, RIPPLE, START)
    assert peak_to_peak < 1e-15
    assert frequency == pytest.approx(FREQUENCY / 1.001, rel=1e-9)


@pytest.mark.parametrize("phase", [0.0, 1.1, 2.9])
def test_drift_is_removed(phase):
    clean = clean_edges()
    peak_to_peak, _ = ripple_jitter(drifting(clean), RIPPLE, START)
    assert peak_to_peak < 0.1e-12
    peak_to_peak, _ = ripple_jitter(drifting(modulated(clean, 1.5e-12, phase)), RIPPLE, START)
    assert peak_to_peak == pytest.approx(3e-12, rel=0.03)


@pytest.mark.parametrize("sign", [1, -1])
def test_uneven_peaks_in_both_orders(sign):
    # with a second harmonic the two peaks differ in size, and either may come first
    clean = clean_edges()
    peak_to_peak, _ = ripple_jitter(clean + sign * (modulated(clean, 2e-12, 0.3, harmonic=0.8e-12) - clean),
                                    RIPPLE, START)
    angle = np.linspace(0, 2 * np.pi, 100001)
    wave = 2e-12 * np.sin(angle) + 0.8e-12 * np.sin(2 * angle)
    assert peak_to_peak == pytest.approx(wave.max() - wave.min(), rel=0.03)


def test_error_sign():
    clean = clean_edges()
    late = clean.copy()
    late[100] += 5e-12
    times, errors = edge_errors(late, START)
    assert errors[times == late[100]] == pytest.approx(5e-12, abs=1e-15)
    late[100] -= 10e-12
    times, errors = edge_errors(late, START)
    assert errors[times == late[100]] == pytest.approx(-5e-12, abs=1e-15)


def test_window_shorter_than_two_ripple_periods_fails():
    edges = modulated(clean_edges(stop=85e-9), 2e-12)
    with pytest.raises(MeasureError, match="ripple periods"):
        ripple_jitter(edges, RIPPLE, START)


@pytest.mark.parametrize("edit", [lambda edges: np.delete(edges, 300),
                                  lambda edges: np.sort(np.append(edges, edges[300] + 80e-12))])
def test_missing_or_extra_edge_fails(edit):
    with pytest.raises(MeasureError, match="after the one before"):
        ripple_jitter(edit(modulated(clean_edges(), 2e-12)), RIPPLE, START)


@pytest.mark.parametrize("edges", [[], [1e-9], clean_edges()[::-1], np.append(clean_edges(), np.nan),
                                   np.stack([clean_edges(), clean_edges()])])
def test_missing_or_garbled_edges_fail(edges):
    with pytest.raises(MeasureError):
        ripple_jitter(edges, RIPPLE, START)


def test_start_after_the_last_edge_fails():
    with pytest.raises(MeasureError, match="edges after"):
        ripple_jitter(clean_edges(), RIPPLE, 1e-6)


def test_ripple_frequency_must_be_positive():
    with pytest.raises(MeasureError, match="positive"):
        ripple_jitter(clean_edges(), 0.0, START)


def test_pushing_from_a_known_shift():
    """270 MHz/V under 10 mV pp at 25 MHz moves a 6 GHz clock's edges 2.865 ps pp: 1.35 MHz / (pi 25 MHz 6 GHz)."""
    from meas.ripple import pushing
    shift = 1.35e6 / (np.pi * 25e6 * 6e9)
    assert pushing(shift, 25e6, 6e9, 10e-3) == pytest.approx(270e6, rel=1e-6)
    assert pushing(2 * shift, 25e6, 6e9, 10e-3) == pytest.approx(540e6, rel=1e-6)
    assert pushing(shift, 25e6, 6e9, 20e-3) == pytest.approx(135e6, rel=1e-6)


@pytest.mark.parametrize("arguments", [(0, 25e6, 6e9, 1e-2), (1e-12, -25e6, 6e9, 1e-2), (1e-12, 25e6, 6e9, 0),
                                       (float("nan"), 25e6, 6e9, 1e-2), (1e-12, 25e6, float("inf"), 1e-2)])
def test_pushing_needs_positive_finite_inputs(arguments):
    from meas.ripple import pushing
    with pytest.raises(MeasureError):
        pushing(*arguments)
