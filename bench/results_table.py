"""Results table of the datasheet and README: every row of a limits file at tt, slow and fast, from a sign-off run.

It reads the rows (name, figure, limit, unit) from the limits file, each corner's figure from the run's
spec/values.csv and each row's status from the run's spec/table.md, both of which `signoff run` leaves, and
prints one Markdown table. It judges nothing: the status is the sign-off's own.

    python3 -m bench.results_table signoff/pll.limits.toml build/signoff/pll/spec --run "CI run of commit X"
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow", "fast")

# where each bench's figure comes from: every bench with vco_bank in its cells simulates the bank's extraction
SOURCES = {
    "vco": "schematic, bank extracted",
    "pump": "schematic, bank extracted",
    "ripple": "schematic, bank extracted",
    "jitter": "schematic noise, bank extracted, loop model",
    "model": "loop model on block runs, bank extracted",
    "loop": "schematic, bank extracted, two runs",
    "logic": "RTL",
    "flow": "routed netlist",
    "bank": "extracted layout",
}


class TableError(Exception):
    pass


def read_rows(limits):
    try:
        text = Path(limits).read_bytes()
    except OSError as error:
        raise TableError(f"{limits}: {error.strerror}") from error
    try:
        rows = tomllib.loads(text.decode())["spec"]
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, KeyError) as error:
        raise TableError(f"{limits} holds no [[spec]] rows: {error}") from error
    for row in rows:
        if "name" not in row or "figure" not in row or not ("min" in row or "max" in row):
            raise TableError(f"{limits}: row {row.get('name', '?')} lacks its name, figure or limit")
    return rows


def corner_of(where):
    """The corner of a values.csv place: 'tt', 'tt sample 3' or 'tt, 3sigma of 30 samples', and what follows it."""
    corner, _, statistic = where.partition(",")
    corner, _, sample = corner.partition(" sample ")
    if sample and not sample.strip().isdigit():
        raise TableError(f"unreadable place {where!r}")
    return corner.strip(), statistic.strip(), bool(sample)


def read_values(path):
    """Figures by row and corner: one figure, every sample's, or the two bounds of a statistic."""
    values = {}
    seen = set()
    try:
        with open(path, newline="") as table:
            reader = csv.DictReader(table)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path} has no row, where and value columns")
            for line in reader:
                corner, statistic, sample = corner_of(line["where"])
                key = (line["row"], line["where"])
                if key in seen and not statistic:
                    raise TableError(f"{path}: two figures of {key[0]} at {key[1]}")
                seen.add(key)
                try:
                    value = float(line["value"])
                except (TypeError, ValueError) as error:
                    raise TableError(f"{path}: unreadable figure of {key[0]} at {key[1]}: {line['value']!r}") \
                        from error
                entry = values.setdefault((line["row"], corner), {"values": [], "statistic": statistic,
                                                                  "samples": 0})
                if entry["statistic"] != statistic:
                    raise TableError(f"{path}: {key[0]} at {corner} mixes {entry['statistic']!r} and {statistic!r}")
                entry["values"].append(value)
                entry["samples"] += sample
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    return values


def read_status(path):
    """Status by the row's words, from the sign-off's table."""
    status = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    header = [cell.strip() for cell in lines[0].strip("|").split("|")] if lines else []
    if "Row" not in header or "Status" not in header:
        raise TableError(f"{path} is not a sign-off table")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: unparsed line {line!r}")
        status[cells[header.index("Row")]] = cells[header.index("Status")]
    return status


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"within ±{high:g}" if low == -high else f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    return text + unit + (" (stretch)" if row.get("stretch") else "")


def number_text(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def figure_text(entry):
    """One figure as it is; several as their least and greatest, with what they are."""
    values = entry["values"]
    if len(values) == 1 and not entry["samples"]:
        return number_text(values[0])
    span = f"{number_text(min(values))} to {number_text(max(values))}"
    if entry["statistic"]:
        return f"{span} (mean ∓ {entry['statistic']})"
    return f"{span} ({entry['samples']} samples)"


def table(limits, spec, run):
    rows = read_rows(limits)
    values = read_values(Path(spec) / "values.csv")
    status = read_status(Path(spec) / "table.md")
    lines = [f"| Row | Limit | {' | '.join(CORNERS)} | Source | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        corners = row.get("corners", CORNERS)
        cells = []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("–")
            elif (row["name"], corner) in values:
                cells.append(figure_text(values[(row["name"], corner)]))
            else:
                raise TableError(f"{spec}: no figure of {row['name']} at {corner}")
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise TableError(f"row {row['name']}: no source is known for the bench {bench}")
        about = row.get("about", row["name"])
        if about not in status:
            raise TableError(f"{spec}: the sign-off's table has no status for {row['name']}")
        lines.append(f"| {row['name']}: {about} | {limit_text(row)} | {' | '.join(cells)} | {SOURCES[bench]} "
                     f"| {status[about]} |")
    return f"<!-- generated by bench/results_table.py from {run} -->\n" + "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("limits", type=Path, help="the limits file, signoff/NAME.limits.toml")
    parser.add_argument("spec", type=Path, help="the run's spec folder, with values.csv and table.md")
    parser.add_argument("--run", required=True, help="the run that made the figures, for the table's first line")
    arguments = parser.parse_args()
    try:
        sys.stdout.write(table(arguments.limits, arguments.spec, arguments.run))
    except TableError as error:
        raise SystemExit(f"results_table: {error}")


if __name__ == "__main__":
    main()
