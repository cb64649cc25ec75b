"""Tuning curves from the vco bench's tuning.csv: frequency against vctrl, and the band ends against band."""

import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def newest_table(corner):
    """The newest tuning.csv that signoff left for the corner."""
    found = [path for path in ROOT.glob("**/tuning.csv") if corner in str(path.relative_to(ROOT))]
    if not found:
        raise SystemExit(f"no tuning.csv for corner {corner} under {ROOT}: run the vco bench first")
    return max(found, key=lambda path: path.stat().st_mtime)


def load(path):
    rows = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            rows.append((int(row["band"]), int(row["segments"]), float(row["vctrl"]), int(row["fallback"]),
                         float(row["frequency_hz"]) / 1e9))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return rows


def band_window(rows):
    """The window of the band ends: the one control at which every band's 0-segment end was run, and the one of
    its 7-segment end (the vco bench reads both at the comparators' inner trips of its corner)."""
    bands = {band for band, *_ in rows}
    low = [control for control in {row[2] for row in rows if row[1] == 0 and not row[3]}
           if {row[0] for row in rows if row[1] == 0 and row[2] == control and not row[3]} == bands]
    high = [control for control in {row[2] for row in rows if row[1] == 7 and not row[3]}
            if {row[0] for row in rows if row[1] == 7 and row[2] == control and not row[3]} == bands]
    if len(low) != 1 or len(high) != 1:
        raise SystemExit(f"the table has no single band-end control: {sorted(low)} and {sorted(high)}")
    return low[0], high[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="tuning.csv from a vco bench run (default: newest at the corner)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", default=str(ROOT / "doc" / "vco_tuning_tt.png"))
    arguments = parser.parse_args()
    path = Path(arguments.table) if arguments.table else newest_table(arguments.corner)
    if path.is_dir():
        path = path / "tuning.csv"
    rows = load(path)

    curves = defaultdict(list)
    for band, segments, control, follow, frequency in rows:
        curves[(band, segments, follow)].append((control, frequency))
    window = band_window(rows)
    lowest = {band: frequency for band, segments, control, follow, frequency in rows
              if segments == 0 and control == window[0] and not follow}
    highest = {band: frequency for band, segments, control, follow, frequency in rows
               if segments == 7 and control == window[1] and not follow}

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    # Segmented curves swept at three or more controls; fallback is eight times steeper and would flatten them.
    for (band, segments, follow), points in sorted(curves.items()):
        if len(points) < 3 or follow:
            continue
        points.sort()
        left.plot(*zip(*points), marker=".", label=f"band {band}, {segments} seg")
    left.axvspan(*window, color="0.9")
    left.set_xlabel("vctrl (V)")
    left.set_ylabel("frequency (GHz)")
    left.set_title("segmented mode, window shaded", fontsize=8)
    left.legend(fontsize=6, ncol=2, loc="upper left")
    left.grid(True, linewidth=0.3)

    bands = sorted(set(lowest) & set(highest))
    right.vlines(bands, [lowest[band] for band in bands], [highest[band] for band in bands], linewidth=3)
    right.axhspan(5.85, 6.15, color="0.9")
    right.set_xlabel("band")
    right.set_ylabel("frequency (GHz)")
    right.set_title(f"each band from 0 seg at {window[0]:.3f} V to 7 seg at {window[1]:.3f} V", fontsize=8)
    right.grid(True, linewidth=0.3)

    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"{arguments.output} from {path}", file=sys.stderr)


if __name__ == "__main__":
    main()
