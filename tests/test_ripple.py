import numpy as np
import pytest

from meas.ripple import edge_shifts, ripple_jitter
from meas.wave import MeasureError

FREQUENCY = 6e9
RIPPLE = 25e6
START = 20e-9


def clean_edges(stop=185e-9):
    return np.arange(0, stop * FREQUENCY) / FREQUENCY + 3e-12


def modulated(edges, amplitude, phase=0.0, harmonic=0.0):
    angle = 2 * np.pi * RIPPLE * edges + phase
    return edges + amplitude * np.sin(angle) + harmonic * np.sin(2 * angle)


@pytest.mark.parametrize("phase", [0.0, 0.7, np.pi / 2, 2.5])
def test_sinusoidal_shift_gives_twice_its_amplitude(phase):
    clean = clean_edges()
    peak_to_peak, slope = ripple_jitter(clean, modulated(clean, 2e-12, phase), RIPPLE, START)
    assert peak_to_peak == pytest.approx(4e-12, rel=0.03)
    assert abs(slope) < 1e-6


def test_straight_line_drift_is_removed():
    clean = clean_edges()
    drifting = clean + 2e-4 * (clean - clean[0])
    peak_to_peak, slope = ripple_jitter(clean, drifting, RIPPLE, START)
    assert peak_to_peak < 1e-15
    assert slope == pytest.approx(2e-4, rel=1e-6)
    peak_to_peak, _ = ripple_jitter(clean, modulated(drifting, 1.5e-12, 1.1), RIPPLE, START)
    assert peak_to_peak == pytest.approx(3e-12, rel=0.03)


def test_uneven_peaks_in_both_orders():
    # With a second harmonic the positive and negative peaks differ; peak-to-peak must take both.
    clean = clean_edges()
    rippled = modulated(clean, 2e-12, 0.3, harmonic=0.8e-12)
    forward, forward_slope = ripple_jitter(clean, rippled, RIPPLE, START)
    backward, backward_slope = ripple_jitter(rippled, clean, RIPPLE, START)
    angle = np.linspace(0, 2 * np.pi, 100001)
    wave = 2e-12 * np.sin(angle) + 0.8e-12 * np.sin(2 * angle)
    assert forward == pytest.approx(wave.max() - wave.min(), rel=0.03)
    assert backward == pytest.approx(forward, rel=0.01)
    assert forward_slope == pytest.approx(-backward_slope, abs=1e-7)


def test_shift_sign():
    clean = clean_edges()
    _, shifts = edge_shifts(clean, clean + 5e-12, START)
    assert shifts == pytest.approx(np.full(len(shifts), 5e-12))
    _, shifts = edge_shifts(clean, clean - 5e-12, START)
    assert shifts == pytest.approx(np.full(len(shifts), -5e-12))


def test_window_shorter_than_four_ripple_periods_fails():
    clean = clean_edges(stop=170e-9)
    with pytest.raises(MeasureError, match="ripple periods"):
        ripple_jitter(clean, modulated(clean, 2e-12), RIPPLE, START)


def test_missing_edge_fails():
    clean = clean_edges()
    rippled = np.delete(modulated(clean, 2e-12), 700)
    with pytest.raises(MeasureError, match="quarter period"):
        ripple_jitter(clean, rippled, RIPPLE, START)


@pytest.mark.parametrize("clean, rippled", [
    ([], clean_edges()),
    (clean_edges(), []),
    (clean_edges()[::-1], clean_edges()),
    (np.append(clean_edges(), np.nan), clean_edges()),
])
def test_missing_or_garbled_edges_fail(clean, rippled):
    with pytest.raises(MeasureError):
        ripple_jitter(clean, rippled, RIPPLE, START)


def test_start_after_the_last_edge_fails():
    clean = clean_edges()
    with pytest.raises(MeasureError, match="clean edges after"):
        ripple_jitter(clean, clean, RIPPLE, 1e-6)
