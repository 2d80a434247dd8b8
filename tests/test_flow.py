# ------------------------------------------------------------------------------
# test_flow.py  tests of the flow script's report reading
# ------------------------------------------------------------------------------
import pathlib

import pytest

import run_flow as flow

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SLOW = CASES / "flow_slack_slow.rpt"
FAST = CASES / "flow_slack_fast.rpt"


# ---- slack -------------------------------------------------------------------
def test_one_corner_reads_setup_and_hold():
    assert flow.read_slack(SLOW) == {"max": 0.434, "min": 0.273}


@pytest.mark.parametrize("reports", [[SLOW, FAST], [FAST, SLOW]])
def test_worst_setup_and_hold_come_from_different_corners(reports):
    assert flow.worst_slacks(reports)["max"] == pytest.approx(0.434)
    assert flow.worst_slacks(reports)["min"] == pytest.approx(0.115)


@pytest.mark.parametrize("reports", [[SLOW, CASES / "flow_slack_negative.rpt"],
                                     [CASES / "flow_slack_negative.rpt", SLOW]])
def test_negative_slack_keeps_its_sign(reports):
    assert flow.worst_slacks(reports)["max"] == pytest.approx(-0.25)
    assert flow.worst_slacks(reports)["min"] == pytest.approx(0.02)


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="unread line"):
        flow.worst_slacks([SLOW, CASES / "flow_slack_garbled.rpt"])


def test_report_without_hold_fails():
    with pytest.raises(flow.FlowError, match="no min slack"):
        flow.worst_slacks([CASES / "flow_slack_no_hold.rpt", FAST])


def test_repeated_slack_fails(tmp_path):
    report = tmp_path / "slack.rpt"
    report.write_text(SLOW.read_text() + "worst slack max 9.0\n")
    with pytest.raises(flow.FlowError, match="second max"):
        flow.read_slack(report)


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.worst_slacks([SLOW, tmp_path / "absent.rpt"])


def test_no_reports_fail():
    with pytest.raises(flow.FlowError, match="no corner"):
        flow.worst_slacks([])


# ---- router violations -------------------------------------------------------
def test_violations_are_counted_once_each():
    assert flow.count_violations(CASES / "flow_drc_three.rpt") == 3


def test_empty_router_report_has_no_violations(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow.count_violations(report) == 0


def test_truncated_router_report_fails():
    with pytest.raises(flow.FlowError, match="unread line"):
        flow.count_violations(CASES / "flow_drc_truncated.rpt")


def test_violation_without_box_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("violation type: Short\n\tsrcs: net:_117_ net:_120_\n")
    with pytest.raises(flow.FlowError, match="no bbox"):
        flow.count_violations(report)


def test_missing_router_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.count_violations(tmp_path / "5_route_drc.rpt")


# ---- CCLK gate ---------------------------------------------------------------
def test_cclk_gate_is_found():
    assert flow.check_cclk_gate(CASES / "flow_netlist_cclk.v") == "sg13g2_nor2_1"


def test_renamed_cclk_gate_fails():
    with pytest.raises(flow.FlowError, match="no longer drives CCLK"):
        flow.check_cclk_gate(CASES / "flow_netlist_renamed.v")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.check_cclk_gate(tmp_path / "1_2_yosys.v")
