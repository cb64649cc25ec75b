import math

import numpy as np
import pytest

from meas.jitter import (device_totals, edge_timing_density, effective_isf, fine_offsets, fourier_fit, fourier_value,
                         gated_density, integrate, log_interpolated, read_raw, kick_phases, kick_shifts, linearity,
                         modulation_phase_noise, oscillator_phase_noise, rms_jitter, settled_tail, single_sideband,
                         worst_of)
from meas.wave import MeasureError, read_wrdata

PERIOD = 166.5e-12


def crossings(cycles=300, start=0.3e-9):
    return start + PERIOD * np.arange(cycles)


def kicked_run(reference, kicks, shifts, decay=0.5, immediate=0.6):
    """Crossings of a run whose phase jumps at each kick by part of its shift and settles geometrically."""
    phase = np.zeros(len(reference))
    for kick, shift in zip(kicks, shifts):
        after = reference > kick
        count = np.cumsum(after) - 1
        phase[after] += shift * (1 - (1 - immediate) * decay ** count[after])
    return reference - phase * PERIOD / (2 * math.pi)


# Kicks

def test_kick_phases_are_read_from_the_crossing_before():
    reference = crossings()
    kicks = reference[[10, 40, 70]] + PERIOD * np.array([0.25, 0.5, 0.9])
    assert kick_phases(reference, kicks) == pytest.approx([0.25, 0.5, 0.9])


def test_kick_outside_the_run_fails():
    with pytest.raises(MeasureError):
        kick_phases(crossings(), [0.1e-9])
    with pytest.raises(MeasureError):
        kick_phases([1e-9], [1e-9])


def test_settled_tail_of_a_geometric_response():
    readings = [1.0, 1.5, 1.75]
    assert settled_tail(readings) == pytest.approx(0.25)
    assert settled_tail([1.0, 1.0, 1.0]) == 0
    assert settled_tail([1.0, 2.0]) == 0


def test_kick_shifts_recovers_signs_and_sizes():
    reference = crossings()
    kicks = reference[[20, 50, 80, 110]] + PERIOD * 0.3
    shifts = np.array([3e-3, -1.5e-3, 6e-3, 0.7e-3])
    found = kick_shifts(reference, kicked_run(reference, kicks, shifts), kicks, guard=10e-12)
    assert found == pytest.approx(shifts, rel=1e-6)


def test_kick_shifts_adds_the_tail_of_a_short_window():
    reference = crossings()
    kicks = reference[[20, 26, 32]] + PERIOD * 0.6
    shifts = np.array([3e-3, 2e-3, -4e-3])
    found = kick_shifts(reference, kicked_run(reference, kicks, shifts, decay=0.57), kicks, guard=10e-12)
    assert found == pytest.approx(shifts, rel=1e-6)


def test_kick_shifts_sign_is_a_phase_advance():
    reference = crossings()
    kicks = reference[[20]] + PERIOD * 0.3
    earlier = reference.copy()
    earlier[21:] -= 0.1e-12
    assert kick_shifts(reference, earlier, kicks, guard=10e-12)[0] == pytest.approx(2 * math.pi * 0.1e-12 / PERIOD)


def test_kick_shifts_fails_on_short_windows_and_early_differences():
    reference = crossings()
    close = reference[[20, 22]] + PERIOD * 0.3
    with pytest.raises(MeasureError):
        kick_shifts(reference, kicked_run(reference, close, [1e-3, 1e-3]), close, guard=10e-12)
    kicks = reference[[20, 50]] + PERIOD * 0.3
    differing = kicked_run(reference, kicks, [1e-3, 1e-3])
    differing[5] += 1e-15
    with pytest.raises(MeasureError):
        kick_shifts(reference, differing, kicks, guard=10e-12)
    with pytest.raises(MeasureError):
        kick_shifts(reference, reference[:100], kicks, guard=10e-12)


def test_linearity_of_a_doubled_kick():
    assert linearity(2e-3, 4e-3) == pytest.approx(1.0)
    assert linearity(2e-3, 2e-3) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        linearity(0.0, 1e-3)


def test_fourier_fit_of_a_known_isf():
    phases = (np.arange(16) + 0.5) / 16
    values = 0.3 + 0.8 * np.cos(2 * math.pi * phases) - 0.2 * np.sin(4 * math.pi * phases)
    coefficients = fourier_fit(phases, values, 3)
    assert coefficients[:5] == pytest.approx([0.3, 0.8, 0.0, 0.0, -0.2], abs=1e-12)
    assert fourier_value(coefficients, [0.0, 0.25]) == pytest.approx([1.1, 0.3], abs=1e-12)
    with pytest.raises(MeasureError):
        fourier_fit(phases[:4], values[:4], 3)


# Oscillator phase noise

POINTS = (np.arange(16) + 0.5) / 16


def test_white_source_on_one_node_with_a_sinusoidal_isf():
    gain, density, offset = 2e12, 1e-23, 1e6
    isf_p = gain * np.cos(2 * math.pi * POINTS)
    isf_n = -isf_p
    on_p, off = np.full(16, density), np.zeros(16)
    white = effective_isf(isf_p, isf_n, on_p, off, on_p)
    slow = effective_isf(isf_p, isf_n, on_p[:, None], off[:, None], on_p[:, None])
    found = oscillator_phase_noise([offset], white, slow)
    assert found[0] == pytest.approx(gain ** 2 * density / 2 / (2 * math.pi * offset) ** 2, rel=1e-9)
    doubled = oscillator_phase_noise([offset], effective_isf(isf_p, isf_n, 2 * on_p, off, 2 * on_p), slow)
    assert 10 * math.log10(doubled[0] / found[0]) == pytest.approx(3.0103, abs=1e-3)


def test_differential_and_common_sources_against_a_differential_isf():
    gain, density = 2e12, 1e-23
    isf_p = gain * np.cos(2 * math.pi * POINTS)
    each = np.full(16, density)
    differential = effective_isf(isf_p, -isf_p, each, each, np.zeros(16))
    common = effective_isf(isf_p, -isf_p, each, each, 4 * each)
    assert differential == pytest.approx(2 * isf_p * math.sqrt(density))
    assert common == pytest.approx(np.zeros(16), abs=1e-30)


def test_flicker_enters_through_the_isf_mean():
    mean, gain, flicker = 0.4e12, 2e12, 1e-17
    offsets = np.array([1e4, 1e5, 1e6])
    isf_p = mean + gain * np.cos(2 * math.pi * POINTS)
    off = np.zeros((16, 3))
    slow_density = np.tile(flicker / offsets, (16, 1))
    slow = effective_isf(isf_p, np.zeros(16), slow_density, off, slow_density)
    white = effective_isf(isf_p, np.zeros(16), np.zeros(16), np.zeros(16), np.zeros(16))
    found = oscillator_phase_noise(offsets, white, slow)
    assert found == pytest.approx(mean ** 2 * flicker / offsets / (2 * math.pi * offsets) ** 2, rel=1e-9)


def test_effective_isf_refuses_garbled_input():
    with pytest.raises(MeasureError):
        effective_isf(np.ones(16), np.ones(16), np.ones(16), np.ones(15), np.ones(16))
    with pytest.raises(MeasureError):
        effective_isf(np.ones(16), np.ones(16), -np.ones(16), np.ones(16), np.ones(16))
    with pytest.raises(MeasureError):
        oscillator_phase_noise([1e6], np.ones(16), np.ones((16, 2)))


def test_modulation_of_a_tuning_node():
    sensitivity, density, offset = 30e6, 1e-15, 1e6
    found = modulation_phase_noise([offset], [sensitivity], [[density]])
    assert found[0] == pytest.approx(sensitivity ** 2 * density / offset ** 2)
    together = modulation_phase_noise([offset], [sensitivity, sensitivity], [[density], [density]])
    assert together[0] == pytest.approx(4 * found[0])
    with pytest.raises(MeasureError):
        modulation_phase_noise([offset], [sensitivity], [[-density]])


# Loop-side sources

def test_gated_density_of_white_and_flicker():
    assert gated_density(np.array([4e-24]), 4e-24, 0.03)[0] == pytest.approx(0.03 * 4e-24)
    slow = gated_density(np.array([1e-20]), 0.0, 0.03)[0]
    assert slow == pytest.approx(0.03 ** 2 * 1e-20)
    with pytest.raises(MeasureError):
        gated_density(np.array([1e-20]), 0.0, 0.0)


def test_edge_timing_of_white_current_noise():
    frequencies = np.logspace(3, 12, 91)
    density, current, window, rate = 1e-23, 0.2e-3, 30e-12, 187.5e6
    below, timing = edge_timing_density(frequencies, np.full(91, density), current, window, rate)
    scale = (window / current) ** 2
    folded = density * (1 / (2 * window) - rate / 2) * scale
    assert timing[0] == pytest.approx(density * scale + 2 * folded / rate, rel=1e-6)
    assert below[-1] < rate / 2
    _, stronger = edge_timing_density(frequencies, np.full(91, density), 2 * current, window, rate)
    assert stronger[0] == pytest.approx(timing[0] / 4, rel=1e-9)
    with pytest.raises(MeasureError):
        edge_timing_density(frequencies[:60], np.full(60, density), current, window, rate)
    with pytest.raises(MeasureError):
        edge_timing_density(frequencies, np.full(91, density), -current, window, rate)


# Integrals

def test_integral_of_white_and_of_falling_phase_noise():
    frequencies = np.logspace(4, 8, 17)
    assert integrate(frequencies, np.full(17, 1e-12), 1e4, 1e8) == pytest.approx(1e-12 * (1e8 - 1e4), rel=1e-9)
    falling = 1e-2 / frequencies ** 2
    assert integrate(frequencies, falling, 1e5, 1e7) == pytest.approx(1e-2 * (1e-5 - 1e-7), rel=1e-9)
    assert integrate(frequencies, 1 / frequencies, 1e4, 1e8) == pytest.approx(math.log(1e4), rel=1e-9)


def test_rms_jitter_of_white_phase_noise():
    frequencies = np.logspace(4, 8, 9)
    density, carrier = 1e-14, 6e9
    expected = math.sqrt(density * (1e8 - 1e4)) / (2 * math.pi * carrier)
    assert rms_jitter(frequencies, np.full(9, density), carrier, 1e4, 1e8) == pytest.approx(expected, rel=1e-9)
    doubled = rms_jitter(frequencies, np.full(9, 2 * density), carrier, 1e4, 1e8)
    assert doubled / expected == pytest.approx(math.sqrt(2), rel=1e-9)


def test_integral_refuses_garbled_input():
    frequencies = np.logspace(4, 8, 9)
    with pytest.raises(MeasureError):
        integrate(frequencies, np.full(9, 1e-12), 1e3, 1e8)
    with pytest.raises(MeasureError):
        integrate(frequencies[::-1], np.full(9, 1e-12), 1e4, 1e8)
    with pytest.raises(MeasureError):
        integrate(frequencies, np.append(np.full(8, 1e-12), np.nan), 1e4, 1e8)
    with pytest.raises(MeasureError):
        integrate(frequencies, np.zeros(9), 1e4, 1e8)


def test_fine_offsets_span_the_band_at_their_density():
    grid = fine_offsets(1e4, 1e8, 40)
    assert len(grid) == 161
    assert grid[0] == pytest.approx(1e4) and grid[-1] == pytest.approx(1e8)
    assert np.diff(np.log10(grid)) == pytest.approx(np.full(160, 0.025))
    with pytest.raises(MeasureError):
        fine_offsets(1e8, 1e4, 40)


def test_interpolated_falling_density_integrates_to_its_known_value():
    coarse = np.logspace(4, 8, 13)
    fine = fine_offsets(1e4, 1e8, 20)
    falling = log_interpolated(coarse, 1e-2 / coarse ** 2, fine)
    assert falling == pytest.approx(1e-2 / fine ** 2, rel=1e-9)
    assert integrate(fine, falling, 1e4, 1e8) == pytest.approx(1e-2 * (1e-4 - 1e-8), rel=1e-9)
    # a corner at 1 MHz, a point of both grids: 1/f^2 below it, white above it
    corner = np.where(coarse < 1e6, 1e-14 * (1e6 / coarse) ** 2, 1e-14)
    found = integrate(fine, log_interpolated(coarse, corner, fine), 1e4, 1e8)
    assert found == pytest.approx(1e-2 * (1e-4 - 1e-6) + 1e-14 * (1e8 - 1e6), rel=1e-9)


def test_interpolation_is_a_power_law_between_points():
    found = log_interpolated([1e4, 1e6], [1e-10, 1e-14], [1e5, 1e4, 1e6])
    assert found == pytest.approx([1e-12, 1e-10, 1e-14], rel=1e-12)


def test_interpolation_refuses_garbled_input():
    coarse = np.logspace(4, 8, 13)
    fine = fine_offsets(1e4, 1e8, 20)
    density = 1e-2 / coarse ** 2
    with pytest.raises(MeasureError):
        log_interpolated(coarse[::-1], density, fine)
    repeated = coarse.copy()
    repeated[5] = repeated[4]
    with pytest.raises(MeasureError):
        log_interpolated(repeated, density, fine)
    for bad in (0.0, -1e-12, math.nan):
        garbled = density.copy()
        garbled[3] = bad
        with pytest.raises(MeasureError):
            log_interpolated(coarse, garbled, fine)
    with pytest.raises(MeasureError):
        log_interpolated(coarse, density[:-1], fine)
    with pytest.raises(MeasureError):
        log_interpolated(coarse, density, fine_offsets(1e3, 1e8, 20))


def test_worst_of_two_in_either_order():
    assert worst_of({"low end": 1.288e-12, "high end": 1.355e-12}) == ("high end", 1.355e-12)
    assert worst_of({"high end": 1.355e-12, "low end": 1.288e-12}) == ("high end", 1.355e-12)
    assert worst_of({"low end": 1.40e-12, "high end": 1.355e-12}) == ("low end", 1.40e-12)
    assert worst_of({"high end": 1.355e-12, "low end": 1.40e-12}) == ("low end", 1.40e-12)
    with pytest.raises(MeasureError):
        worst_of({})
    with pytest.raises(MeasureError):
        worst_of({"low end": math.nan, "high end": 1e-12})


def test_single_sideband_of_a_known_density():
    assert single_sideband([2e-11])[0] == pytest.approx(-110.0)
    with pytest.raises(MeasureError):
        single_sideband([0.0])


# Reading

def test_device_totals_leave_out_partial_sources():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_n.xm1.nsg13_lv_nmos",
             "onoise_n.xm1.nsg13_lv_nmos_flicker", "onoise_n.xm1.nsg13_lv_nmos_idid", "onoise_n.xr1.nr1",
             "onoise_n.xr1.nr1_body thermal noise", "onoise_rx", "onoise_rx_thermal", "onoise_rx_1overf"]
    assert device_totals(names) == ["onoise_n.xm1.nsg13_lv_nmos", "onoise_n.xr1.nr1", "onoise_rx"]
    with pytest.raises(MeasureError):
        device_totals(["frequency", "onoise_spectrum"])


def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency onoise_spectrum onoise_rx\n 1e4 2e-9 1e-9\n 1e5 3e-9 1e-9\n")
    table = read_wrdata(good, "frequency")
    assert table["onoise_spectrum"] == pytest.approx([2e-9, 3e-9])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency onoise_spectrum\n 1e4 2e-9\n 1e5 x\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, "frequency")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "missing.txt", "frequency")
    with pytest.raises(MeasureError):
        read_wrdata(good, "time")


def raw_file(path, names, values, flags="real"):
    header = ["Title: test", "Date: now", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(values, "<f8").tobytes())


def test_read_raw(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_n.xr1.nr1_body thermal noise"]
    values = [[1e4, 2e-9, 1e-9], [1e5, 3e-9, 1e-9]]
    raw_file(tmp_path / "good.raw", names, values)
    found, data = read_raw(tmp_path / "good.raw")
    assert found == names
    assert data[1] == pytest.approx([1e5, 3e-9, 1e-9])
    raw_file(tmp_path / "short.raw", names, values)
    (tmp_path / "short.raw").write_bytes((tmp_path / "short.raw").read_bytes()[:-8])
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "short.raw")
    raw_file(tmp_path / "complex.raw", names, values, flags="complex")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "complex.raw")
    (tmp_path / "text.raw").write_text("Title: nothing\n")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "text.raw")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "missing.raw")


def test_bench_kick_plan_leaves_each_kick_its_crossings():
    from bench.jitter import COMMON_KICKS, DIFFERENTIAL_KICKS, KICK_CYCLES, KICK_SIGMA, START_CYCLES, plan_kicks
    reference = crossings()
    plan = plan_kicks(reference, PERIOD, START_CYCLES * PERIOD)
    assert len(plan.times) == DIFFERENTIAL_KICKS + 1 + COMMON_KICKS
    assert np.diff(plan.times).min() > (KICK_CYCLES - 1) * PERIOD
    shifts = np.linspace(-4e-3, 5e-3, len(plan.times))
    found = kick_shifts(reference, kicked_run(reference, plan.times, shifts), plan.times, guard=5 * KICK_SIGMA)
    assert found == pytest.approx(shifts, rel=1e-6)
