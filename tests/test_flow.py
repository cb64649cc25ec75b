"""Reading of the flow's timing reports, router log and metrics."""

import json
from pathlib import Path

import pytest

from meas.flow import checks, design_metrics, route_violations, sections, timing, worst_slack
from meas.wave import MeasureError

CASES = Path(__file__).parent / "cases"
REPORT = (CASES / "flow_timing_slow.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def slack_lines(*values):
    return "\n".join(f"   {value:.4f}   slack ({'VIOLATED' if value < 0 else 'MET'})" for value in values)


def test_known_report():
    result = timing(REPORT, "slow")
    assert result["setup_slack_ns"] == pytest.approx(-0.3348)
    assert result["hold_slack_ns"] == pytest.approx(0.3653)
    assert result["electrical_violations"] == 1
    assert result["unannotated_drivers"] == 32


@pytest.mark.parametrize("values", [(0.412, 0.087), (0.087, 0.412)])
def test_worst_of_either_order(values):
    assert worst_slack(slack_lines(*values), "hold") == pytest.approx(0.087)


@pytest.mark.parametrize("values", [(1.25, -0.31), (-0.31, 1.25)])
def test_negative_slack_keeps_its_sign(values):
    assert worst_slack(slack_lines(*values), "setup") == pytest.approx(-0.31)


@pytest.mark.parametrize("line", ["   slack (MET)", "   0.2500   slack (VIOLATED)", "  -0.2500   slack (MET)",
                                  "   0.25O0   slack (MET)", "   slack -0.25"])
def test_garbled_slack_raises(line):
    with pytest.raises(MeasureError):
        worst_slack(slack_lines(0.5) + "\n" + line, "setup")


def test_section_without_paths_raises():
    with pytest.raises(MeasureError):
        worst_slack("No paths found.\n", "setup")


@pytest.mark.parametrize("kind", ["setup", "hold", "checks", "end"])
def test_missing_section_raises(kind):
    text = REPORT.replace(f"=== pll_ctrl slow {kind} ===", "")
    with pytest.raises(MeasureError):
        timing(text, "slow")


def test_wrong_corner_raises():
    with pytest.raises(MeasureError):
        sections(REPORT, "fast")


def test_truncated_report_raises():
    with pytest.raises(MeasureError):
        timing(REPORT[: REPORT.index("=== pll_ctrl slow hold")], "slow")


def test_checks_need_the_annotation_counts():
    with pytest.raises(MeasureError):
        checks("max slew\n", "slow checks")


def test_route_takes_the_last_iteration():
    assert route_violations(ROUTE) == 5


def test_unfinished_route_raises():
    with pytest.raises(MeasureError):
        route_violations(ROUTE.replace("[INFO DRT-0198] Complete detail routing.", ""))
    with pytest.raises(MeasureError):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_metrics():
    text = json.dumps({"finish__design__instance__count__stdcell": 1850, "finish__design__instance__area__stdcell": 25340.5,
                       "finish__design__core__area": 66000.0})
    assert design_metrics(text) == {"cells": 1850, "cell_area_um2": 25340.5, "core_area_um2": 66000.0}
    with pytest.raises(MeasureError):
        design_metrics(json.dumps({"finish__design__core__area": 66000.0}))
    with pytest.raises(MeasureError):
        design_metrics("{not json")
