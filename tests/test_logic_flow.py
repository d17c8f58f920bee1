"""Reading the logic flow's reports."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))

import flow_reports  # noqa: E402


def case(name):
    return flow_reports.read(os.path.join(ROOT, "tests", "cases", name))


# Slack and counts by corner
def test_corner_report_known_answer():
    slack, counts = flow_reports.corner_report(case("flow_corners_ok.rpt"))
    assert slack == {"setup": {"slow": 5.0312, "fast": 7.1373},
                     "hold": {"slow": 0.3444, "fast": 0.1085}}
    assert counts == {"antenna_nets": 2, "unrouted_nets": 1}


def test_worst_slack_takes_the_binding_corner():
    slack, _ = flow_reports.corner_report(case("flow_corners_ok.rpt"))
    assert flow_reports.worst_slack(slack["setup"], ("slow", "fast")) == 5.0312
    assert flow_reports.worst_slack(slack["hold"], ("slow", "fast")) == 0.1085


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_in_both_orders(order):
    slack, _ = flow_reports.corner_report(case("flow_corners_negative.rpt"))
    assert flow_reports.worst_slack(slack["setup"], order) == -0.2
    assert flow_reports.worst_slack(slack["hold"], order) == -0.05
    assert flow_reports.worst_slack({"slow": 0.4, "fast": -0.3}, order) == -0.3
    assert flow_reports.worst_slack({"slow": -0.3, "fast": 0.4}, order) == -0.3


def test_a_missing_corner_is_refused():
    slack, _ = flow_reports.corner_report(case("flow_corners_no_fast.rpt"))
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack(slack["setup"], ("slow", "fast"))


@pytest.mark.parametrize("name", ["flow_corners_garbled.rpt", "flow_corners_unconstrained.rpt",
                                  "flow_corners_cut.rpt"])
def test_corner_report_refuses_what_it_cannot_read(name):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.corner_report(case(name))


def test_corner_report_refuses_a_repeated_corner():
    text = case("flow_corners_ok.rpt") + "setup_slack slow 9.0\n"
    with pytest.raises(flow_reports.ReportError):
        flow_reports.corner_report(text)


def test_a_missing_report_is_refused():
    with pytest.raises(flow_reports.ReportError):
        case("flow_corners_not_written.rpt")


# Routing DRC
def test_drc_known_answer():
    assert flow_reports.drc_count(case("flow_drc_three.rpt")) == 3


def test_an_empty_drc_report_is_clean():
    assert flow_reports.drc_count("") == 0


def test_drc_refuses_a_garbled_report():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.drc_count(case("flow_drc_garbled.rpt"))


# Derate
@pytest.mark.parametrize("name, percent", [("flow_derate_ok.sdc", 5.0),
                                           ("flow_derate_split.sdc", 3.0),
                                           ("flow_derate_instance.sdc", 2.0),
                                           ("flow_derate_late_only.sdc", 0.0),
                                           ("flow_derate_clock_only.sdc", 0.0),
                                           ("flow_derate_checks_only.sdc", 0.0)])
def test_derate_known_answers(name, percent):
    assert flow_reports.derate_pct(case(name)) == pytest.approx(percent, abs=1e-9)


def test_derate_least_in_both_orders():
    lines = case("flow_derate_split.sdc").splitlines()
    swapped = "\n".join(lines[:1] + lines[:0:-1])
    assert flow_reports.derate_pct(swapped) == pytest.approx(3.0, abs=1e-9)


def test_a_later_derate_replaces_an_earlier_one():
    text = case("flow_derate_ok.sdc") + "set_timing_derate -late 1.0100\n"
    assert flow_reports.derate_pct(text) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("name", ["flow_derate_garbled.sdc", "flow_derate_no_edge.sdc"])
def test_derate_refuses_what_it_cannot_read(name):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.derate_pct(case(name))


# Figures
def test_figures_add_every_violation_and_take_the_worst_slack():
    slack, counts = flow_reports.corner_report(case("flow_corners_ok.rpt"))
    lines = flow_reports.figures(slack, counts, 3, 5.0, ("slow", "fast"))
    assert lines == ["setup_slack_ns = 5.0312", "hold_slack_ns = 0.1085", "derate_pct = 5",
                     "violations = 6"]


def test_figures_refuse_a_corner_without_slack():
    slack, counts = flow_reports.corner_report(case("flow_corners_no_fast.rpt"))
    with pytest.raises(flow_reports.ReportError):
        flow_reports.figures(slack, counts, 0, 5.0, ("slow", "fast"))
