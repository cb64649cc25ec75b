import sys

import numpy as np
import pytest

from bench import plot_jitter

CASES = __import__("pathlib").Path(__file__).parent / "cases"
OFFSETS = np.logspace(4, 8, 161)


def table(path, free_at_1mhz=-92.4, locked_at_1mhz=-96.8):
    """A phase noise table as the jitter bench writes it: free-running falling 20 dB a decade, locked flat inside
    the loop, one source under the locked total."""
    free = free_at_1mhz - 20 * np.log10(OFFSETS / 1e6)
    locked = np.minimum(locked_at_1mhz, free + 1)
    np.savetxt(path, np.column_stack([OFFSETS, free, locked, locked - 1]), fmt="%.6g",
               header="offset_hz free_running locked tail")
    return path


def test_at_offset_reads_the_1_mhz_row_of_each_column(tmp_path):
    names, data = plot_jitter.read_table(table(tmp_path / "phase_noise.txt"))
    assert plot_jitter.at_offset(data[:, 0], data[:, 1]) == pytest.approx(-92.4, abs=1e-4)
    assert plot_jitter.at_offset(data[:, 0], data[:, 2]) == pytest.approx(-96.8, abs=1e-4)
    with pytest.raises(SystemExit):
        plot_jitter.at_offset(data[:, 0], data[:, 1], 1.03e6)


def test_plot_draws_the_free_running_and_the_locked_lines(tmp_path, monkeypatch):
    table(tmp_path / "phase_noise.txt")
    monkeypatch.setattr(sys, "argv", ["plot_jitter", str(tmp_path), "--output", str(tmp_path / "pn.png")])
    saved = {}
    monkeypatch.setattr(plot_jitter.plt.Figure, "savefig", lambda figure, path: saved.update(
        labels=[line.get_label() for line in figure.axes[0].get_lines()]) or open(path, "wb").write(b"png"))
    plot_jitter.main()
    assert saved["labels"][:2] == ["free-running oscillator, -92.4 dBc/Hz at 1 MHz (pn_1mhz_dbc)",
                                   "locked output, -96.8 dBc/Hz at 1 MHz (locked_pn_1mhz_dbc)"]


def test_read_table_refuses_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(SystemExit):
        plot_jitter.read_table(tmp_path / "phase_noise.txt")
    # the free-running and locked columns swapped in the header
    with pytest.raises(SystemExit):
        plot_jitter.read_table(CASES / "jitter_phase_noise_garbled.txt")
