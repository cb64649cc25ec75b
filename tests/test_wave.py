import numpy as np
import pytest

from meas.wave import MeasureError, crossings, differential_crossings, frequency, phase_offsets, read_wrdata, worst


def sine(frequency_hz, points_per_cycle=64, cycles=20, phase=0.0):
    time = np.arange(cycles * points_per_cycle) / (frequency_hz * points_per_cycle)
    return time, np.sin(2 * np.pi * frequency_hz * time + phase)


def test_rising_and_falling_edges_of_a_sine():
    time, value = sine(1e9)
    rise, fall = crossings(time, value, 0.0, "rise"), crossings(time, value, 0.0, "fall")
    assert rise[1] == pytest.approx(1e-9, abs=1e-14)
    assert fall[0] == pytest.approx(0.5e-9, abs=1e-14)


def test_frequency_of_a_known_sine():
    time, value = sine(6e9, cycles=50)
    assert frequency(crossings(time, value, 0.0)) == pytest.approx(6e9, rel=1e-5)


def test_differential_crossing_sign():
    time, value = sine(1e9)
    rise = differential_crossings(time, value / 2, -value / 2, "rise")
    swapped = differential_crossings(time, -value / 2, value / 2, "rise")
    assert rise[1] == pytest.approx(1e-9, abs=1e-14)
    assert swapped[0] == pytest.approx(0.5e-9, abs=1e-14)


def test_phase_offset_sign_and_size():
    reference = np.arange(10) * 5.333e-9 + 1e-9
    late = reference + 40e-12
    early = reference - 15e-12
    assert phase_offsets(reference, late) == pytest.approx(np.full(10, 40e-12))
    assert phase_offsets(reference, early) == pytest.approx(np.full(10, -15e-12))


def test_phase_offset_fails_without_edges_nearby():
    reference = np.arange(10) * 5.333e-9
    with pytest.raises(MeasureError):
        phase_offsets(reference, np.array([100e-9, 200e-9]))
    with pytest.raises(MeasureError):
        phase_offsets(reference, np.array([]))


def test_worst_keeps_sign_in_either_order():
    assert worst([3e-12, -7e-12]) == -7e-12
    assert worst([-7e-12, 3e-12]) == -7e-12
    assert worst([7e-12, -3e-12]) == 7e-12
    with pytest.raises(MeasureError):
        worst([])


def test_too_few_edges_for_frequency():
    with pytest.raises(MeasureError):
        frequency([1e-9, 2e-9])


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][1] == 4


@pytest.mark.parametrize("text", ["", "0 1 2\n1 2 3\n", " time v(a)\n 0 1\n 1e-9\n", " time v(a)\n 0 1\n 1e-9 x\n", " time v(a)\n 0 1\n"])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt")


def test_read_wrdata_refuses_a_repeated_column(tmp_path):
    path = tmp_path / "repeated.txt"
    path.write_text(" frequency x x\n 1 2 3\n 2 3 4\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, "frequency")
