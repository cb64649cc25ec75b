"""Plot vctrl and the phase error of a loop bench run against the time after the release."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from meas.wave import read_wrdata

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=ROOT / "build/signoff/pll.sim.loop/spec/loop/tt", type=Path,
                        help="run folder of the loop bench")
    parser.add_argument("--output", default=ROOT / "doc/loop_lock_tt.png", type=Path)
    parser.add_argument("--title", default="Settling run on the fitted oscillator and divider, typical corner")
    arguments = parser.parse_args()

    offsets = np.loadtxt(arguments.run / "loop_offsets.txt")
    release = float((arguments.run / "release.txt").read_text())
    # the two runs' settling run, or the whole loop's one run
    waves = [arguments.run / name for name in ("settling.txt", "loop.txt") if (arguments.run / name).is_file()]
    if not waves:
        raise SystemExit(f"{arguments.run} holds neither settling.txt nor loop.txt")
    data = read_wrdata(waves[0])
    keep = slice(None, None, max(1, len(data["time"]) // 4000))
    time, vctrl = data["time"][keep] - release, data["v(vctrl)"][keep]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=90)
    top.plot(time * 1e6, vctrl, linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(arguments.title, fontsize=10)
    bottom.plot(offsets[:, 0] * 1e6, offsets[:, 1] * 1e12, ".-", markersize=2, linewidth=0.6, label="transistors")
    model = arguments.run / "model_offsets.txt"
    if model.is_file():
        model_offsets = np.loadtxt(model)
        bottom.plot(model_offsets[:, 0] * 1e6, model_offsets[:, 1] * 1e12, linewidth=0.8, label="model")
        bottom.legend(fontsize=8)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time after the release (us)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output} ({arguments.output.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
