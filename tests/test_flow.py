#-------------------------------------------------------------------------------
# test_flow.py    figures of the routed logic
#-------------------------------------------------------------------------------
from pathlib import Path

import pytest

from mtb import flow
from mtb.flow import FlowError

# The cases are excerpts of one flow run's reports with some counts raised
# from zero, so that a count the parser never read cannot pass. The code valid
# line of flow_sta.log is from the fast corner of a later run, the first to
# print it.
CASES = Path(__file__).parent / "cases"


#-------------------------------------------------------------------------------
# Known answers
#-------------------------------------------------------------------------------
def test_sta_slacks():
    text = (CASES / "flow_sta.log").read_text()
    assert flow.sta_slacks(text) == pytest.approx((0.1293, 0.1582))


def test_route_violations():
    assert flow.route_violations(CASES / "flow_route.json") == {
        "routing DRC errors": 2, "antenna violations": 1}


def test_finish_violations():
    counts = flow.finish_violations(CASES / "flow_finish.rpt")
    assert counts["max slew violations"] == 4
    assert sum(counts.values()) == 4
    assert len(counts) == 5


def test_die_size():
    assert flow.die_size(CASES / "flow_final.def") == (100.0, 80.0)


def test_code_valid_time():
    text = (CASES / "flow_sta.log").read_text()
    assert flow.code_valid_time(text) == pytest.approx(0.9335)


def test_figures_take_the_worst_corner_and_every_count():
    counts = {"routing DRC errors": 2, "antenna violations": 1, "max slew violations": 4}
    timing = {"slow": (0.26, 0.38, 2.22), "fast": (0.13, 0.16, 0.93)}
    assert flow.figures(timing, counts) == {
        "setup_slack_ns": 0.13, "hold_slack_ns": 0.16, "violations": 7, "code_valid_ns": 2.22}

    # the worst slack from either corner, the code valid time from the slow one
    timing = {"slow": (0.13, 0.38, 0.93), "fast": (0.26, 0.16, 2.22)}
    assert flow.figures(timing, counts) == {
        "setup_slack_ns": 0.13, "hold_slack_ns": 0.16, "violations": 7, "code_valid_ns": 0.93}
    with pytest.raises(FlowError, match="corners"):
        flow.figures({"slow": (0.26, 0.38, 2.22)}, counts)


#-------------------------------------------------------------------------------
# Missing and garbled reports
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("read", [flow.route_violations, flow.finish_violations, flow.die_size])
def test_missing_report_fails(tmp_path, read):
    with pytest.raises(FlowError, match="not found"):
        read(tmp_path / "absent")


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="worst slack max"):
        flow.sta_slacks((CASES / "flow_sta_garbled.log").read_text())


def test_unannotated_drivers_fail():
    with pytest.raises(FlowError, match="unannotated"):
        flow.sta_slacks((CASES / "flow_sta_unannotated.log").read_text())


def test_sta_error_fails():
    text = (CASES / "flow_sta.log").read_text() + "Error: flow/sta.tcl, 4 STA_SPEF is not set or not readable\n"
    with pytest.raises(FlowError, match="STA_SPEF"):
        flow.sta_slacks(text)


def test_garbled_route_count_fails():
    with pytest.raises(FlowError, match="antenna"):
        flow.route_violations(CASES / "flow_route_garbled.json")


def test_truncated_finish_report_fails():
    with pytest.raises(FlowError, match="max cap"):
        flow.finish_violations(CASES / "flow_finish_truncated.rpt")


@pytest.mark.parametrize("line, message", [
    ("", "found 0 times"),
    ("code valid INF ns after completion\n", "found 0 times"),
    ("code valid 0.9335 ns after completion\ncode valid 1.2000 ns after completion\n", "found 2 times"),
    ("code valid -0.0500 ns after completion\n", "not after it"),
])
def test_missing_or_garbled_code_valid_fails(line, message):
    text = (CASES / "flow_sta.log").read_text().replace("code valid 0.9335 ns after completion\n", line)
    with pytest.raises(FlowError, match=message):
        flow.code_valid_time(text)
