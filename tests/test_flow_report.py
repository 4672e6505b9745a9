import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import flow_report  # noqa: E402
from flow_report import FlowReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def slacks(name):
    return flow_report.read_slack((CASES / name).read_text())


def work_tree(tmp_path, slack="flow_slack_slow_setup.rpt", route="flow_route_metrics.json"):
    reports = tmp_path / "reports" / flow_report.STAGE_PATH
    logs = tmp_path / "logs" / flow_report.STAGE_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if slack:
        shutil.copy(CASES / slack, reports / flow_report.SLACK_REPORT)
    if route:
        shutil.copy(CASES / route, logs / flow_report.ROUTE_METRICS)
    return tmp_path


# CORNER SLACK

def test_reads_each_corner():
    values = slacks("flow_slack_slow_setup.rpt")
    assert values == {("setup", "slow"): -0.8123, ("hold", "slow"): 0.2100,
                      ("setup", "fast"): 3.4000, ("hold", "fast"): 0.0420}


def test_worst_setup_at_slow_and_hold_at_fast():
    values = slacks("flow_slack_slow_setup.rpt")
    assert flow_report.worst_slack(values, "setup") == -0.8123
    assert flow_report.worst_slack(values, "hold") == 0.0420


def test_worst_setup_at_fast_and_hold_at_slow():
    values = slacks("flow_slack_fast_setup.rpt")
    assert flow_report.worst_slack(values, "setup") == 0.6250
    assert flow_report.worst_slack(values, "hold") == 0.0310


def test_missing_corner_fails():
    with pytest.raises(FlowReportError, match="no setup slack at fast"):
        flow_report.worst_slack(slacks("flow_slack_slow_only.rpt"), "setup")


def test_garbled_slack_report_fails():
    with pytest.raises(FlowReportError, match="line 1 unparsed"):
        slacks("flow_slack_garbled.rpt")


def test_corner_without_paths_fails():
    with pytest.raises(FlowReportError, match="no constrained path"):
        slacks("flow_slack_no_path.rpt")


# DETAILED ROUTE

def test_reads_route_violations():
    text = (CASES / "flow_route_metrics.json").read_text()
    assert flow_report.read_route_violations(text) == 3


@pytest.mark.parametrize("text, reason", [
    ((CASES / "flow_route_garbled.json").read_text(), "unparsed"),
    ('{"detailedroute__route__wirelength": 51234}', "lack"),
    ('{"detailedroute__route__drc_errors": "ERR"}', "not a count"),
])
def test_bad_route_metrics_fail(text, reason):
    with pytest.raises(FlowReportError, match=reason):
        flow_report.read_route_violations(text)


# BENCH OUTPUT

def test_prints_three_figures(tmp_path, capsys):
    assert flow_report.main(["flow_report.py", str(work_tree(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 3",
        "setup_slack_ns = -0.8123",
        "hold_slack_ns = 0.0420",
    ]


@pytest.mark.parametrize("missing", ["slack", "route"])
def test_missing_report_prints_no_figure(tmp_path, capsys, missing):
    assert flow_report.main(["flow_report.py", str(work_tree(tmp_path, **{missing: None}))]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "no such report" in output.err


def test_garbled_report_prints_no_figure(tmp_path, capsys):
    work = work_tree(tmp_path, slack="flow_slack_garbled.rpt")
    assert flow_report.main(["flow_report.py", str(work)]) == 1
    assert capsys.readouterr().out == ""
