import os

import pytest

from habsram import flow

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.read()


def test_reads_corner_slacks():
    found = flow.corner_slacks(case("flow_timing_fast.log"), "fast")
    assert found == {"setup_slack_ns": 14.0763, "hold_slack_ns": 0.1762}


def test_missing_slack_fails():
    text = case("flow_timing_fast.log").replace("bist_timing hold_slack_ns 0.1762\n", "")
    with pytest.raises(flow.FlowError, match="no hold_slack_ns"):
        flow.corner_slacks(text, "fast")


def test_garbled_slack_fails():
    text = case("flow_timing_fast.log").replace("hold_slack_ns 0.1762", "hold_slack_ns 0.17x2")
    with pytest.raises(flow.FlowError, match="not read"):
        flow.corner_slacks(text, "fast")


def test_repeated_slack_fails():
    text = case("flow_timing_fast.log") + "bist_timing setup_slack_ns 3.0000\n"
    with pytest.raises(flow.FlowError, match="twice"):
        flow.corner_slacks(text, "fast")


def test_unconstrained_slack_fails():
    text = case("flow_timing_fast.log").replace(
        "hold_slack_ns 0.1762", "hold_slack_ns 1000000000000000019884624838656.0000")
    with pytest.raises(flow.FlowError, match="no path is constrained"):
        flow.corner_slacks(text, "fast")


def test_tool_warning_fails():
    text = "Warning: There are 2 unconstrained endpoints.\n" + case("flow_timing_fast.log")
    with pytest.raises(flow.FlowError, match="unconstrained endpoints"):
        flow.corner_slacks(text, "fast")


def test_clean_route():
    assert flow.route_violations(case("flow_route_clean.log"), "") == 0


def test_route_with_violations():
    log = case("flow_route_stopped.log")
    assert flow.route_violations(log, case("flow_route_stopped_drc.rpt")) == 25


def test_route_report_and_log_disagree():
    with pytest.raises(flow.FlowError, match="lists 25 violations, the log counts 0"):
        flow.route_violations(case("flow_route_clean.log"), case("flow_route_stopped_drc.rpt"))


def test_missing_route_count_fails():
    log = "".join(line + "\n" for line in case("flow_route_clean.log").splitlines()
                  if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(log, "")


def test_garbled_route_count_fails():
    log = case("flow_route_clean.log").replace("violations = 0.", "violations = O.")
    with pytest.raises(flow.FlowError, match="not read"):
        flow.route_violations(log, "")


def test_unfinished_route_fails():
    log = case("flow_route_clean.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.route_violations(log, "")


def test_garbled_route_report_fails():
    report = case("flow_route_stopped_drc.rpt").replace("violation type: Short", "violation typ", 1)
    with pytest.raises(flow.FlowError, match="line not read"):
        flow.route_violations(case("flow_route_stopped.log"), report)


def test_missing_report_fails(tmp_path):
    logs = tmp_path / "logs" / flow.DESIGN
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(case("flow_route_clean.log"))
    for corner in flow.CORNERS:
        (tmp_path / f"timing_{corner}.log").write_text(case("flow_timing_fast.log"))
    with pytest.raises(flow.FlowError, match="5_route_drc.rpt is missing"):
        flow.figures(str(tmp_path))


def test_worst_over_corners(tmp_path):
    logs = tmp_path / "logs" / flow.DESIGN
    reports = tmp_path / "reports" / flow.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(case("flow_route_clean.log"))
    (reports / "5_route_drc.rpt").write_text("")
    fast = case("flow_timing_fast.log")
    slow = fast.replace("setup_slack_ns 14.0763", "setup_slack_ns 11.7685").replace(
        "hold_slack_ns 0.1762", "hold_slack_ns 0.6260")
    (tmp_path / "timing_fast.log").write_text(fast)
    (tmp_path / "timing_slow.log").write_text(slow)
    assert flow.figures(str(tmp_path)) == {
        "setup_slack_ns": 11.7685, "hold_slack_ns": 0.1762, "route_violations": 0}


def test_bench_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 2
