import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import run_flow
from run_flow import FlowError, parse_route_log, parse_slack_report, worst_slacks

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_slack_report_known_answer():
    slacks = parse_slack_report(read_case("flow_timing_slow.rpt"), "slow")
    assert slacks == {"setup": pytest.approx(0.4833, abs=1e-6),
                      "hold": pytest.approx(0.2606, abs=1e-6)}


def test_slack_report_keeps_sign():
    slacks = parse_slack_report(read_case("flow_timing_fast.rpt"), "fast")
    assert slacks["hold"] == pytest.approx(-0.0420, abs=1e-6)
    assert slacks["setup"] == pytest.approx(1.3790, abs=1e-6)


def test_garbled_report_fails():
    with pytest.raises(FlowError):
        parse_slack_report(read_case("flow_timing_garbled.rpt"), "slow")


def test_missing_report_text_fails():
    with pytest.raises(FlowError):
        parse_slack_report("", "slow")


def test_unconstrained_endpoint_fails():
    with pytest.raises(FlowError, match="check_setup"):
        parse_slack_report(read_case("flow_timing_unconstrained.rpt"), "slow")


def test_wrong_corner_fails():
    with pytest.raises(FlowError, match="fast"):
        parse_slack_report(read_case("flow_timing_slow.rpt"), "fast")


def test_wrong_derate_fails():
    text = read_case("flow_timing_slow.rpt").replace("late 1.05", "late 1.00")
    with pytest.raises(FlowError, match="derates"):
        parse_slack_report(text, "slow")


def test_untimed_slack_fails():
    text = read_case("flow_timing_slow.rpt").replace(
        "worst hold slack 0.2606 ns", "worst hold slack 1000000000000000019884624838656.0000 ns")
    with pytest.raises(FlowError, match="no path"):
        parse_slack_report(text, "slow")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_both_orders(order):
    reports = {"slow": parse_slack_report(read_case("flow_timing_slow.rpt"), "slow"),
               "fast": parse_slack_report(read_case("flow_timing_fast.rpt"), "fast")}
    worst = worst_slacks({corner: reports[corner] for corner in order})
    assert worst["setup"] == pytest.approx(0.4833, abs=1e-6)
    assert worst["hold"] == pytest.approx(-0.0420, abs=1e-6)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        worst_slacks({})


def test_route_log_known_answer():
    drc, antenna = parse_route_log(read_case("flow_route.log"))
    assert (drc, antenna) == (4, 2)


def test_unfinished_route_log_fails():
    with pytest.raises(FlowError, match="did not complete"):
        parse_route_log(read_case("flow_route_unfinished.log"))


def test_route_log_without_antenna_check_fails():
    text = read_case("flow_route.log").split("[INFO GRT-0012]")[0]
    with pytest.raises(FlowError, match="ANT-0002"):
        parse_route_log(text)


def test_judged_corners_are_slow_and_fast():
    assert run_flow.JUDGED_CORNERS == ("slow", "fast")
    assert (run_flow.DERATE_LATE, run_flow.DERATE_EARLY) == (1.05, 0.95)
