"""Tests of the flow script's report parsing."""

import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY / "flow"))

import flow  # noqa: E402

CASES = REPOSITORY / "tests" / "cases"


def case(name):
    return (CASES / f"flow_{name}").read_text()


# Route violations

def test_clean_route_reads_zero():
    assert flow.route_violations(case("route.json")) == 0


def test_final_count_not_an_iteration():
    assert flow.route_violations(case("route_three.json")) == 3


@pytest.mark.parametrize("name", ["route_missing.json", "route_truncated.json", "route_text.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(name))


def test_empty_route_metrics_fail():
    with pytest.raises(flow.FlowError):
        flow.route_violations("")


# Slack

def test_slow_corner_report():
    assert flow.worst_slack(case("timing_slow.log"), "max") == pytest.approx(95.9451)


def test_fast_corner_report():
    assert flow.worst_slack(case("timing_fast.log"), "min") == pytest.approx(0.1637)


@pytest.mark.parametrize("name", ["timing_setup_first.log", "timing_setup_last.log"])
def test_worst_setup_in_either_order(name):
    assert flow.worst_slack(case(name), "max") == pytest.approx(2.5)


def test_port_lines_not_read_as_slack():
    assert flow.worst_slack(case("timing_port_lines.log"), "min") == pytest.approx(0.1632)


@pytest.mark.parametrize("name", ["timing_removal_worst.log", "timing_hold_worst.log"])
def test_worst_hold_in_either_order(name):
    assert flow.worst_slack(case(name), "min") == pytest.approx(-0.04)


@pytest.mark.parametrize("name", [
    "timing_truncated.log",
    "timing_garbled.log",
    "timing_no_setup.log",
    "timing_unconstrained.log",
])
def test_bad_setup_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case(name), "max")


def test_report_of_the_other_side_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("timing_slow.log"), "min")


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack("", "min")
