from pathlib import Path

import pytest

from benches.logic_flow import (ReportError, antenna_violations, count_violations, drc_markers, read,
                                route_violations, worst_slack)

CASES = Path(__file__).parent / "cases"


# A KLayout report database with three markers, written here rather than kept as a file
DRC_ITEM = """  <item>
   <category>'m1.2'</category>
   <cell>wralin_seq</cell>
   <values><value>edge-pair: (31.005,22.44;31.005,22.61)|(31.125,22.61;31.125,22.44)</value></values>
  </item>
"""
DRC_REPORT = f"""<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>wralin_seq</top-cell>
 <categories><category><name>m1.2</name></category></categories>
 <items>
{DRC_ITEM * 3} </items>
</report-database>
"""


def case(name):
    return (CASES / name).read_text()


# VIOLATIONS

def test_violations_of_known_reports():
    log = case("logic_flow_route.log")
    assert route_violations(log, case("logic_flow_route_drc.rpt")) == 2
    assert antenna_violations(log) == 1
    assert drc_markers(DRC_REPORT) == 3
    assert count_violations(log, case("logic_flow_route_drc.rpt"), DRC_REPORT) == 6


def test_clean_route_has_an_empty_report():
    assert route_violations("[INFO DRT-0199]   Number of violations = 0.\n", "") == 0


def test_router_log_and_report_must_agree():
    with pytest.raises(ReportError, match="holds 0"):
        route_violations(case("logic_flow_route.log"), "")


def test_garbled_route_report_fails():
    report = case("logic_flow_route_drc.rpt") + "  Segmentation fault\n"
    with pytest.raises(ReportError, match="unread line"):
        route_violations(case("logic_flow_route.log"), report)


def test_log_without_counts_fails():
    with pytest.raises(ReportError, match="detailed-route"):
        route_violations("[INFO DRT-0180] Post processing.\n", "")
    with pytest.raises(ReportError, match="antenna"):
        antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_garbled_drc_database_fails():
    whole = DRC_REPORT
    with pytest.raises(ReportError, match="not XML"):
        drc_markers(whole[: len(whole) // 2])
    with pytest.raises(ReportError, match="no item list"):
        drc_markers("<report-database><categories/></report-database>")


# SLACK

def test_slack_of_a_known_log():
    assert worst_slack(case("logic_flow_timing.log")) == pytest.approx(0.2394, abs=1e-9)


@pytest.mark.parametrize("setup, hold, worst", [(-0.5, 0.3, -0.5), (4.0, -0.1, -0.1), (0.8, 2.5, 0.8)])
def test_worse_of_unequal_slacks(setup, hold, worst):
    lines = [f"setup_slack_ns = {setup}", f"hold_slack_ns = {hold}"]
    assert worst_slack("\n".join(lines)) == worst
    assert worst_slack("\n".join(reversed(lines))) == worst


@pytest.mark.parametrize("log, message", [
    ("setup_slack_ns = 23.7276\n", "hold_slack_ns is printed 0 times"),
    ("setup_slack_ns = 23.7276\nhold_slack_ns = 0.2.3\n", "not a number"),
    ("setup_slack_ns = INF\nhold_slack_ns = 0.2394\n", "not a number"),
    ("setup_slack_ns = 1e+30\nhold_slack_ns = 0.2394\n", "no path was timed"),
    ("setup_slack_ns = 1.0\nhold_slack_ns = 0.2\nhold_slack_ns = 0.3\n", "printed 2 times"),
])
def test_missing_or_garbled_slack_fails(log, message):
    with pytest.raises(ReportError, match=message):
        worst_slack(log)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        read(tmp_path / "6_drc.lyrdb")
