# ============================================================================
# test_flow.py  tests of the flow script's report parsers
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("flow", TOOLS / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def sta(name):
    return (CASES / name).read_text()


# ---- routing violations ---------------------------------------------------------
def test_clean_route_reads_zero():
    assert flow.route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_zero.log") == 0


def test_violations_are_counted():
    assert flow.route_violations(CASES / "flow_drc_two.rpt", CASES / "flow_route_two.log") == 2


def test_report_and_log_must_agree():
    with pytest.raises(flow.FlowError, match="lists 0 violations"):
        flow.route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_two.log")


def test_missing_report_fails():
    with pytest.raises(flow.FlowError, match="no DRC report"):
        flow.route_violations(CASES / "flow_drc_none.rpt", CASES / "flow_route_zero.log")


def test_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="no count"):
        flow.route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_cut.log")


# ---- slack -------------------------------------------------------------------------
def test_worst_is_the_fast_hold():
    worst, found = flow.worst_slack(sta("flow_sta_good.log"))
    assert worst == pytest.approx(0.1802)
    assert found[("setup", "slow")] == pytest.approx(77.014)


def test_negative_setup_is_kept_with_its_sign():
    worst, _ = flow.worst_slack(sta("flow_sta_negative.log"))
    assert worst == pytest.approx(-0.312)


def test_worst_found_in_either_order():
    worst, _ = flow.worst_slack(sta("flow_sta_hold_first.log"))
    assert worst == pytest.approx(0.05)
    swapped = sta("flow_sta_hold_first.log").replace("0.0500", "0.9900").replace("0.9000", "0.0400")
    worst, _ = flow.worst_slack(swapped)
    assert worst == pytest.approx(0.04)


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.worst_slack(sta("flow_sta_garbled.log"))


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="hold fast"):
        flow.worst_slack(sta("flow_sta_cut.log"))


def test_empty_log_fails():
    with pytest.raises(flow.FlowError, match="no slack"):
        flow.worst_slack("")


def test_unconstrained_path_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.worst_slack(sta("flow_sta_unconstrained.log"))
