import shutil
from pathlib import Path

import pytest

from measure.flow import FlowError, STAGE, corner_slacks, figures, main, route_violations, worst_slacks

CASES = Path(__file__).parent / "cases" / "flow"


def test_corner_slacks_known_answer():
    slacks = corner_slacks(CASES / "corner_slack.rpt")
    assert slacks["slow", "setup"] == pytest.approx(797.592)
    assert slacks["slow", "hold"] == pytest.approx(0.8407)
    assert slacks["fast", "setup"] == pytest.approx(798.9832)
    assert slacks["fast", "hold"] == pytest.approx(0.098)


def test_worst_when_fast_is_worse():
    assert worst_slacks(CASES / "corner_slack.rpt") == pytest.approx({"setup": 797.592, "hold": 0.098})


def test_worst_when_slow_is_worse():
    # the slow corner comes second in this report and holds a violated setup path
    assert worst_slacks(CASES / "corner_slack_slow_worse.rpt") == pytest.approx({"setup": -1.25, "hold": 0.031})


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="no hold slack at corner fast"):
        worst_slacks(CASES / "corner_slack_missing_fast.rpt")


def test_garbled_row_fails():
    with pytest.raises(FlowError, match="cannot read"):
        worst_slacks(CASES / "corner_slack_garbled.rpt")


def test_repeated_block_fails(tmp_path):
    report = tmp_path / "repeated.rpt"
    text = (CASES / "corner_slack.rpt").read_text()
    report.write_text(text + "\ncorner fast hold\nclk 5.0000\n")
    with pytest.raises(FlowError, match="appears twice"):
        corner_slacks(report)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no such file"):
        worst_slacks(tmp_path / "absent.rpt")


def test_route_clean():
    assert route_violations(CASES / "route_clean.json", CASES / "route_drc_clean.rpt") == 0


def test_route_two_violations():
    assert route_violations(CASES / "route_two.json", CASES / "route_drc_two.rpt") == 2


def test_route_metric_and_report_disagree():
    with pytest.raises(FlowError, match="2 violations listed"):
        route_violations(CASES / "route_clean.json", CASES / "route_drc_two.rpt")


def test_route_garbled_metrics(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(FlowError):
        route_violations(metrics, CASES / "route_drc_clean.rpt")


def test_route_metric_missing(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text('{"detailedroute__route__wirelength": 1042}')
    with pytest.raises(FlowError, match="no count"):
        route_violations(metrics, CASES / "route_drc_clean.rpt")


def work_tree(root, corner_report, metrics, drc_report):
    reports = root / "reports" / STAGE
    logs = root / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / corner_report, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / metrics, logs / "5_2_route.json")
    shutil.copy(CASES / drc_report, reports / "5_route_drc.rpt")
    return root


def test_figures_and_printout(tmp_path, capsys):
    work = work_tree(tmp_path, "corner_slack_slow_worse.rpt", "route_two.json", "route_drc_two.rpt")
    assert figures(work) == pytest.approx({"route_violations": 2, "setup_slack_ns": -1.25, "hold_slack_ns": 0.031})
    assert main(["flow", str(work)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 2",
        "setup_slack_ns = -1.2500",
        "hold_slack_ns = 0.0310",
    ]


def test_empty_work_folder_prints_nothing(tmp_path, capsys):
    assert main(["flow", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
