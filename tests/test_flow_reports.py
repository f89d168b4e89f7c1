"""Slacks and routing violations read from flow reports with known answers."""
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import reports  # noqa: E402

CORNER_REPORT = (CASES / "logic_flow_corner_slacks.rpt").read_text()
FINISH = json.loads((CASES / "logic_flow_finish_metrics.json").read_text())
ROUTE = json.loads((CASES / "logic_flow_route_metrics.json").read_text())
DRC = (CASES / "logic_flow_route_drc.rpt").read_text()


def swapped_corners(text):
    return text.replace("corner slow", "corner other").replace("corner fast", "corner slow") \
               .replace("corner other", "corner fast")


def run_folder(folder, corner_report=CORNER_REPORT, finish=FINISH, route=ROUTE, drc=DRC):
    """Lay the reports out as the flow does and return the folder."""
    reports_dir = reports.design_folder(folder, "reports")
    logs_dir = reports.design_folder(folder, "logs")
    reports_dir.mkdir(parents=True)
    logs_dir.mkdir(parents=True)
    for path, text in ((reports_dir / "6_corner_slacks.rpt", corner_report),
                       (logs_dir / "6_report.json", finish and json.dumps(finish)),
                       (logs_dir / "5_2_route.json", route and json.dumps(route)),
                       (reports_dir / "5_route_drc.rpt", drc)):
        if text is not None:
            path.write_text(text)
    return folder


def run_script(folder):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "reports.py"), str(folder)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_worst_slack_of_each_corner():
    slacks = reports.corner_slacks(CORNER_REPORT)
    assert slacks == {"slow": {"setup": 0.8, "hold": 0.3}, "fast": {"setup": 2.0, "hold": 0.06}}


def test_worst_over_corners_in_both_orders():
    for text in (CORNER_REPORT, swapped_corners(CORNER_REPORT)):
        worst = reports.worst_slacks(reports.corner_slacks(text), FINISH)
        assert worst == {"setup": 0.8, "hold": 0.06}


def test_negative_slack_is_kept():
    text = CORNER_REPORT.replace("comp                                    0.0600",
                                 "comp                                   -0.0600")
    finish = dict(FINISH, finish__timing__hold__ws=-0.06)
    assert reports.worst_slacks(reports.corner_slacks(text), finish)["hold"] == -0.06


def test_script_prints_the_figures(tmp_path):
    result = run_script(run_folder(tmp_path))
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "setup_slack_ns = 0.8000" in lines
    assert "hold_slack_ns = 0.0600" in lines
    assert "route_violations = 2" in lines


def test_clean_route_reads_zero(tmp_path):
    route = {"detailedroute__route__drc_errors": 0}
    result = run_script(run_folder(tmp_path, route=route, drc=""))
    assert "route_violations = 0" in result.stdout.splitlines()


@pytest.mark.parametrize("missing", ["corner_report", "finish", "route", "drc"])
def test_missing_report_fails(tmp_path, missing):
    result = run_script(run_folder(tmp_path, **{missing: None}))
    assert result.returncode == 1
    assert "_ns =" not in result.stdout
    assert "missing report" in result.stderr


def test_garbled_line_fails():
    with pytest.raises(reports.ReportError, match="unparsed"):
        reports.corner_slacks(CORNER_REPORT.replace("clk                                     0.1200",
                                                    "clk                                     n/a"))
    with pytest.raises(reports.ReportError, match="unparsed"):
        reports.corner_slacks(CORNER_REPORT + "Error: no timing paths\n")


def test_missing_corner_or_check_fails():
    without_fast = CORNER_REPORT.split("corner fast setup")[0]
    with pytest.raises(reports.ReportError, match="corner fast"):
        reports.corner_slacks(without_fast)
    without_fast_hold = CORNER_REPORT.split("corner fast hold")[0]
    with pytest.raises(reports.ReportError, match="no hold slack at corner fast"):
        reports.corner_slacks(without_fast_hold)


def test_infinite_slack_fails():
    text = CORNER_REPORT.replace("0.0600", "INF")
    with pytest.raises(reports.ReportError, match="not a number"):
        reports.corner_slacks(text)


def test_metrics_that_disagree_fail():
    slacks = reports.corner_slacks(CORNER_REPORT)
    with pytest.raises(reports.ReportError, match="disagrees"):
        reports.worst_slacks(slacks, dict(FINISH, finish__timing__setup__ws=1.6))
    with pytest.raises(reports.ReportError, match="have no"):
        reports.worst_slacks(slacks, {"finish__timing__setup__ws": 0.8})


def test_violation_count_must_match_the_drc_report():
    assert reports.route_violations(ROUTE, DRC) == 2
    with pytest.raises(reports.ReportError, match="lists 1"):
        reports.route_violations(ROUTE, DRC.split("violation type", 2)[0] + "violation type: x\n")
    with pytest.raises(reports.ReportError, match="not a count"):
        reports.route_violations({"detailedroute__route__drc_errors": "none"}, DRC)


def test_garbled_metrics_fail(tmp_path):
    folder = run_folder(tmp_path)
    (reports.design_folder(folder, "logs") / "6_report.json").write_text("{not json")
    result = run_script(folder)
    assert result.returncode == 1
    assert "garbled" in result.stderr
