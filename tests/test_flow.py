"""Tests of the flow bench's reading (benches/flow.py): the timing report and the router's count."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import flow  # noqa: E402

CASES = os.path.join(HERE, "cases", "flow")
CORNERS = ["slow", "fast"]


def case(name):
    return os.path.join(CASES, name)


def test_the_routed_report_reads_its_figures():
    with open(case("report.txt")) as f:
        setup, hold, antenna, gates = flow.read_report(f.readlines(), CORNERS)
    assert setup == pytest.approx(16.8885, abs=1e-4)   # slow
    assert hold == pytest.approx(0.1078, abs=1e-4)     # fast
    assert antenna == 0
    assert gates == flow.CLOCK_GATES


@pytest.mark.parametrize("slow, fast", [((1.5, 0.3), (2.5, 0.1)), ((2.5, 0.1), (1.5, 0.3))])
def test_the_worst_corner_wins_in_either_order(slow, fast):
    lines = [f"corner slow setup_ns {slow[0]} hold_ns {slow[1]}",
             f"corner fast setup_ns {fast[0]} hold_ns {fast[1]}", "antenna_nets 3"]
    assert flow.read_report(lines, CORNERS)[:3] == (1.5, 0.1, 3)


def test_a_negative_slack_is_kept():
    lines = ["corner slow setup_ns -0.25 hold_ns 0.2", "corner fast setup_ns 3 hold_ns -0.05",
             "antenna_nets 0"]
    assert flow.read_report(lines, CORNERS)[:2] == (-0.25, -0.05)


@pytest.mark.parametrize("lines", [
    ["corner slow setup_ns 1 hold_ns 1", "antenna_nets 0"],                          # a corner missing
    ["corner slow setup_ns 1 hold_ns 1", "corner fast setup_ns inf hold_ns 1",
     "antenna_nets 0"],                                                               # unconstrained
    ["corner slow setup_ns 1 hold_ns 1", "corner fast setup_ns 1 hold_ns 1"],         # no antenna count
    ["corner slow setup_ns 1 hold_ns x", "corner fast setup_ns 1 hold_ns 1",
     "antenna_nets 0"],                                                               # garbled
    ["corner slow setup_ns 1 hold_ns 1", "corner slow setup_ns 1 hold_ns 1",
     "corner fast setup_ns 1 hold_ns 1", "antenna_nets 0"],                           # repeated
    [],
])
def test_a_bad_report_fails(lines):
    with pytest.raises(flow.FlowError):
        flow.read_report(lines, CORNERS)


def test_router_violations_are_counted():
    assert flow.count_drc(case("route_drc.rpt"), case("route_drc.log")) == 2


def test_a_router_log_that_disagrees_fails():
    with pytest.raises(flow.FlowError, match="3"):
        flow.count_drc(case("route_drc.rpt"), case("route_drc_disagrees.log"))


def test_a_missing_router_report_or_count_fails():
    with pytest.raises(flow.FlowError):
        flow.count_drc(case("route_drc.rpt"), case("route_no_count.log"))
    with pytest.raises(flow.FlowError):
        flow.count_drc(case("no_such_report.rpt"), case("route_drc.log"))
