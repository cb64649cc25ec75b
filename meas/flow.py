"""Figures of the logic's flow: slack from the timing session of each corner, and the detailed router's count."""

import json
import re

from meas.wave import MeasureError

KINDS = ("setup", "hold", "checks", "end")
HEADER = re.compile(r"^=== pll_ctrl (\w+) (\w+) ===[ \t]*$", re.M)
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ANNOTATION = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.$")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
METRICS = {"cells": "finish__design__instance__count__stdcell", "cell_area_um2": "finish__design__instance__area__stdcell",
           "core_area_um2": "finish__design__core__area"}


def sections(text, corner):
    """The setup, hold and checks sections of one corner's report, by kind; each must be there exactly once."""
    found = {}
    headers = list(HEADER.finditer(text))
    for index, header in enumerate(headers):
        if header.group(1) != corner:
            raise MeasureError(f"the {corner} report holds a section of corner {header.group(1)}")
        kind = header.group(2)
        if kind not in KINDS or kind in found:
            raise MeasureError(f"the {corner} report has an unexpected or repeated section '{kind}'")
        stop = headers[index + 1].start() if index + 1 < len(headers) else len(text)
        found[kind] = text[header.end():stop]
    missing = [kind for kind in KINDS if kind not in found]
    if missing:
        raise MeasureError(f"the {corner} report has no {', '.join(missing)} section")
    if [kind for kind in found] != list(KINDS):
        raise MeasureError(f"the {corner} report's sections are out of order")
    return found


def worst_slack(body, what):
    """The least slack over the paths of one section. A slack line that does not read, or whose sign disagrees
    with its MET or VIOLATED, is an error, and so is a section with no path."""
    slacks = []
    for line in body.splitlines():
        if "slack" not in line.lower():
            continue
        match = SLACK.match(line)
        if not match:
            raise MeasureError(f"{what}: unread slack line '{line.strip()}'")
        value = float(match.group(1))
        if match.group(1).startswith("-") != (match.group(2) == "VIOLATED"):
            raise MeasureError(f"{what}: slack {value} is marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise MeasureError(f"{what}: no timed path")
    return min(slacks)


def checks(body, what):
    """Electrical violators (slew, capacitance, fanout, pulse width) and drivers without parasitics."""
    violations, unannotated, counts = 0, 0, 0
    for line in body.splitlines():
        line = line.strip()
        match = ANNOTATION.match(line)
        if match:
            counts += 1
            unannotated += int(match.group(1))
        elif line.endswith("(VIOLATED)"):
            violations += 1
    if counts != 2:
        raise MeasureError(f"{what}: no count of unannotated drivers")
    return violations, unannotated


def timing(text, corner):
    """Worst setup and hold slack (ns), electrical violators and unannotated drivers of one corner's report."""
    parts = sections(text, corner)
    violations, unannotated = checks(parts["checks"], f"{corner} checks")
    return {"setup_slack_ns": worst_slack(parts["setup"], f"{corner} setup"),
            "hold_slack_ns": worst_slack(parts["hold"], f"{corner} hold"),
            "electrical_violations": violations, "unannotated_drivers": unannotated}


def route_violations(text):
    """The detailed router's violations after its last iteration; a log that did not finish is an error."""
    counts = ROUTE_VIOLATIONS.findall(text)
    if not counts or not ROUTE_DONE.search(text):
        raise MeasureError("the detailed router's log did not finish with a count of violations")
    return int(counts[-1])


def design_metrics(text):
    """Cell count and areas from the flow's final metrics (JSON)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as problem:
        raise MeasureError(f"final metrics do not read: {problem}") from None
    missing = [key for key in METRICS.values() if key not in metrics]
    if missing:
        raise MeasureError(f"final metrics lack {', '.join(missing)}")
    return {name: float(metrics[key]) for name, key in METRICS.items()}
