"""Plot the jitter bench's phase noise estimate from its run folder: the free-running oscillator, which the row
phase_noise_1mhz reads (pn_1mhz_dbc), the locked output (locked_pn_1mhz_dbc) and the locked output's sources."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# sources that stay under this at every offset share one grey line
FLOOR = -170
SHOWN = 7
# the offset of the bench's phase noise figures
FIGURE_OFFSET = 1e6


def read_table(path):
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run the jitter bench first")
    with open(path) as table:
        names = table.readline().lstrip("#").split()
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) or names[:3] != ["offset_hz", "free_running", "locked"]:
        raise SystemExit(f"{path} is not a phase noise table of the jitter bench")
    return names, data


def at_offset(offsets, column, offset=FIGURE_OFFSET):
    """A column's value at the table's row for offset, which the table must hold."""
    index = int(np.argmin(np.abs(offsets - offset)))
    if not np.isclose(offsets[index], offset, rtol=1e-6, atol=0):
        raise SystemExit(f"the phase noise table holds no row at {offset:g} Hz")
    return float(column[index])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=ROOT / "build/signoff/pll.sim.jitter/spec/jitter/tt", type=Path,
                        help="run folder of the jitter bench")
    parser.add_argument("--output", default=ROOT / "doc/phase_noise_tt.png", type=Path)
    parser.add_argument("--title", default="Phase noise, typical corner (estimate): free-running and locked")
    arguments = parser.parse_args()

    names, data = read_table(arguments.run / "phase_noise.txt")
    offsets = data[:, 0]
    figure, axis = plt.subplots(figsize=(6, 5.2), dpi=90)
    free, locked = at_offset(offsets, data[:, 1]), at_offset(offsets, data[:, 2])
    axis.semilogx(offsets, data[:, 1], color="black", linewidth=1.2, linestyle="--",
                  label=f"free-running oscillator, {free:.1f} dBc/Hz at 1 MHz (pn_1mhz_dbc)")
    axis.semilogx(offsets, data[:, 2], color="black", linewidth=1.6,
                  label=f"locked output, {locked:.1f} dBc/Hz at 1 MHz (locked_pn_1mhz_dbc)")
    axis.plot([FIGURE_OFFSET] * 2, [free, locked], linestyle="none", marker="o", markersize=4, color="black")
    sources = names[3:]
    shown = [name for name in sources[:SHOWN] if np.max(data[:, names.index(name)]) > FLOOR]
    for name in shown:
        axis.semilogx(offsets, data[:, names.index(name)], linewidth=0.9,
                      label=f"{name.replace('_', ' ')} in the locked output")
    rest = [name for name in sources if name not in shown]
    if rest:
        power = np.sum([10 ** (data[:, names.index(name)] / 10) for name in rest], axis=0)
        axis.semilogx(offsets, 10 * np.log10(np.maximum(power, 1e-30)), color="grey", linewidth=0.7,
                      linestyle=":", label=f"{len(rest)} other sources in the locked output")
    axis.set_xlabel("offset from 6 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(arguments.title, fontsize=10)
    axis.set_ylim(max(FLOOR, np.min(data[:, 2]) - 40), np.max(data[:, 1:3]) + 10)
    axis.grid(True, which="both", linewidth=0.3)
    # below the axes, where it hides no line
    axis.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.14), ncol=2)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output} ({arguments.output.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
