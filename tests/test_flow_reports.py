"""Reading the OpenROAD flow's reports: the corner slacks, routing violations and metrics."""

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ebetail import flow_reports  # noqa: E402
from ebetail.flow_reports import FlowReportError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
KNOWN = (CASES / "6_corners.rpt").read_text()


def corner_report(slow_setup, slow_hold, fast_setup, fast_hold):
    return "\n".join([
        "# rx_logic: worst slack at each library corner after routing, in ps",
        f"corner slow setup_ws {slow_setup}", f"corner slow hold_ws {slow_hold}",
        "corner slow power_mw 1.0",
        f"corner fast setup_ws {fast_setup}", f"corner fast hold_ws {fast_hold}",
        "corner fast power_mw 2.0",
        "unconstrained_endpoints 0", "unclocked_registers 0",
        "forwarded_clock_ports 1", ""])


def test_known_report():
    report = flow_reports.parse_corners(KNOWN)
    assert report["slack_ns"]["slow"] == {"setup": pytest.approx(0.04127), "hold": pytest.approx(0.01805)}
    assert report["slack_ns"]["fast"] == {"setup": pytest.approx(0.2126), "hold": pytest.approx(0.00981)}
    assert report["power_mw"] == {"slow": pytest.approx(1.2345), "fast": pytest.approx(2.5)}
    assert report["unconstrained_endpoints"] == 0 and report["unclocked_registers"] == 0
    assert report["forwarded_clock_ports"] == 1
    assert flow_reports.worst_slack_ns(report, "slow") == pytest.approx(0.01805)
    assert flow_reports.worst_slack_ns(report, "fast") == pytest.approx(0.00981)


@pytest.mark.parametrize("slow, fast", [((-30, 12), (150, 40)), ((150, 40), (-30, 12))])
def test_unequal_slacks_either_order(slow, fast):
    """Each corner keeps its own figure, whichever is worse."""
    report = flow_reports.parse_corners(corner_report(*slow, *fast))
    assert flow_reports.worst_slack_ns(report, "slow") == pytest.approx(min(slow) / 1000)
    assert flow_reports.worst_slack_ns(report, "fast") == pytest.approx(min(fast) / 1000)


def test_hold_worse_than_setup_is_taken():
    report = flow_reports.parse_corners(corner_report(100, -7.5, 100, 50))
    assert flow_reports.worst_slack_ns(report, "slow") == pytest.approx(-0.0075)


@pytest.mark.parametrize("cut", ["corner slow hold_ws", "corner fast setup_ws", "corner fast power_mw",
                                 "unconstrained_endpoints", "unclocked_registers",
                                 "forwarded_clock_ports"])
def test_missing_line_fails(cut):
    text = "\n".join(line for line in KNOWN.splitlines() if not line.startswith(cut))
    with pytest.raises(FlowReportError):
        flow_reports.parse_corners(text)


@pytest.mark.parametrize("line", ["corner slow setup_ws INF", "corner slow setup_ws nan",
                                  "corner slow setup_ws", "corner typical setup_ws 12.0",
                                  "worst slack max 12.0", "unconstrained_endpoints 1.5",
                                  "unconstrained_endpoints -1", "corner fast hold_ws 9.81"])
def test_garbled_or_repeated_line_fails(line):
    with pytest.raises(FlowReportError):
        flow_reports.parse_corners(KNOWN + line + "\n")


def test_empty_report_fails():
    with pytest.raises(FlowReportError):
        flow_reports.parse_corners("")


def flow_work(tmp_path, drc_text=None, drc_metric=2, report_metrics=None):
    """A flow folder holding the known reports, with some of them changed."""
    reports = flow_reports.reports_dir(tmp_path)
    logs = flow_reports.logs_dir(tmp_path)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "6_corners.rpt", reports)
    (reports / "5_route_drc.rpt").write_text((CASES / "5_route_drc.rpt").read_text()
                                             if drc_text is None else drc_text)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc_metric}))
    metrics = {"finish__design__instance__count": 4321, "finish__design__instance__area": 1500.5}
    metrics.update(report_metrics or {})
    (logs / "6_report.json").write_text(json.dumps(metrics))
    return tmp_path


def test_known_folder(tmp_path):
    figures = flow_reports.read(flow_work(tmp_path))
    assert figures["violations"] == 2
    assert figures["slow_slack_ns"] == pytest.approx(0.01805)
    assert figures["fast_slack_ns"] == pytest.approx(0.00981)
    assert figures["cells"] == 4321 and figures["area_um2"] == pytest.approx(1500.5)
    assert figures["power_fast_mw"] == pytest.approx(2.5)


def test_clean_route_reads_zero(tmp_path):
    assert flow_reports.read(flow_work(tmp_path, drc_text="", drc_metric=0))["violations"] == 0


def test_violation_counts_that_disagree_fail(tmp_path):
    with pytest.raises(FlowReportError):
        flow_reports.read(flow_work(tmp_path, drc_metric=0))


def test_garbled_drc_report_fails(tmp_path):
    with pytest.raises(FlowReportError):
        flow_reports.read(flow_work(tmp_path, drc_text="Segmentation fault\n", drc_metric=0))


@pytest.mark.parametrize("folder, name", [(flow_reports.reports_dir, "6_corners.rpt"),
                                          (flow_reports.reports_dir, "5_route_drc.rpt"),
                                          (flow_reports.logs_dir, "5_2_route.json"),
                                          (flow_reports.logs_dir, "6_report.json")])
def test_missing_report_fails(tmp_path, folder, name):
    work = flow_work(tmp_path)
    (folder(work) / name).unlink()
    with pytest.raises(FlowReportError):
        flow_reports.read(work)


def test_metric_that_is_not_a_number_fails(tmp_path):
    with pytest.raises(FlowReportError):
        flow_reports.read(flow_work(tmp_path, report_metrics={"finish__design__instance__count": "N/A"}))
