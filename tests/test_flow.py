# ----------------------------------------------------------------------------
# test_flow.py    slack, route and power figures of the flow bench
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from gazquad import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"

GOOD_SLACKS = {"setup_slack_slow_ns": 0.2094, "hold_slack_slow_ns": 0.0338,
               "setup_slack_fast_ns": -0.3171, "hold_slack_fast_ns": 0.1200}


def text(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["corners_good.rpt", "corners_reordered.rpt"])
def test_worst_slack_of_each_corner_and_check(case):
    # the worst group sits last, first and in between, and the corners come
    # in both orders
    assert flow.corner_slacks(text(case)) == pytest.approx(GOOD_SLACKS, abs=1e-9)


@pytest.mark.parametrize("case, message", [
    ("corners_no_fast_hold.rpt", "no section 'corner fast hold'"),
    ("corners_garbled.rpt", "unreadable slack row"),
    ("corners_empty_table.rpt", "slack table is empty"),
])
def test_slack_report_missing_or_garbled_fails(case, message):
    with pytest.raises(flow.FlowReportError, match=message):
        flow.corner_slacks(text(case))


def test_slack_report_without_table_fails():
    broken = text("corners_good.rpt").replace("Group                                    Slack",
                                              "Group")
    with pytest.raises(flow.FlowReportError, match="no slack table"):
        flow.corner_slacks(broken)


def test_repeated_section_fails():
    doubled = text("corners_good.rpt") * 2
    with pytest.raises(flow.FlowReportError, match="appears twice"):
        flow.corner_slacks(doubled)


# ----------------------------------------------------------------------------
# Route
# ----------------------------------------------------------------------------
def test_route_violations_known_counts():
    assert flow.route_violations(text("drc_clean.rpt"), text("route_clean.log")) == 0
    assert flow.route_violations(text("drc_three.rpt"), text("route_three.log")) == 3


@pytest.mark.parametrize("drc, log, message", [
    ("drc_three.rpt", "route_clean.log", "lists 3 violations, the router's log 0"),
    ("drc_clean.rpt", "route_three.log", "lists 0 violations, the router's log 3"),
    ("drc_clean.rpt", "route_no_count.log", "no violation count"),
    ("drc_garbled.rpt", "route_clean.log", "no violation entry"),
])
def test_route_reports_that_disagree_or_are_garbled_fail(drc, log, message):
    with pytest.raises(flow.FlowReportError, match=message):
        flow.route_violations(text(drc), text(log))


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["final_power.rpt", "final_power_swapped.rpt"])
def test_power_of_each_corner_in_microwatts(case):
    assert flow.corner_power(text(case)) == pytest.approx(
        {"power_slow_uw": 1700.0, "power_fast_uw": 2480.0})


@pytest.mark.parametrize("case, message", [
    ("final_no_power.rpt", "no section 'finish report_power'"),
    ("final_power_garbled.rpt", "no power total at slow"),
    ("final_power_unlabelled.rpt", "outside one corner's table"),
])
def test_power_report_missing_or_garbled_fails(case, message):
    with pytest.raises(flow.FlowReportError, match=message):
        flow.corner_power(text(case))


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------
def work_home(root, drop=None):
    paths = flow.report_paths(root)
    sources = dict(corners="corners_good.rpt", final="final_power.rpt", route="drc_clean.rpt",
                   route_log="route_clean.log")
    for key, path in paths.items():
        if key == drop:
            continue
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / sources[key], path)
    return root


def test_figures_of_a_run(tmp_path):
    result = flow.figures(work_home(tmp_path))
    assert result == pytest.approx(dict(GOOD_SLACKS, route_violations=0, power_slow_uw=1700.0,
                                         power_fast_uw=2480.0), abs=1e-9)


@pytest.mark.parametrize("drop", ["corners", "final", "route", "route_log"])
def test_missing_report_fails(tmp_path, drop):
    with pytest.raises(flow.FlowReportError, match="cannot read"):
        flow.figures(work_home(tmp_path, drop))
