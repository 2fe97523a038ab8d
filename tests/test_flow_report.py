"""flow/flow_report.py on hand-written reports in the layout of an ORFS run."""
import json

import pytest

from flow import flow_report
from flow.flow_report import ReportError

VIOLATION = """violation type: Short
\tsrcs: net12 net31
\tbbox = ( 20.1, 30.2 ) - ( 20.4, 30.6 ) on Layer Metal2
"""


def corner_report(setup, hold, corners="slow fast"):
    """setup and hold: {corner: worst slack}; the worst line over both as OpenSTA prints it."""
    text = f"corners: {corners}\n"
    text += f"worst slack max {min(setup.values()):.4f}\n"
    text += f"worst slack min {min(hold.values()):.4f}\n"
    for corner in corners.split():
        for check, slack in (("setup", setup), ("hold", hold)):
            text += (f"corner {corner} {check}\nGroup                                    Slack\n"
                     + "-" * 46 + f"\nasynchronous                            9.0000\n"
                     f"clk                                     {slack[corner]:.4f}\n\n")
    return text


def write_run(tmp_path, violations=0, metric=None, setup=None, hold=None, nets=0, pins=0):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "5_route_drc.rpt").write_text(VIOLATION * violations)
    (logs / "5_2_route.json").write_text(json.dumps(
        {"detailedroute__route__drc_errors": violations if metric is None else metric}))
    (logs / "5_2_route.log").write_text(
        "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"
        f"[INFO ANT-0002] Found {nets} net violations.\n[INFO ANT-0001] Found {pins} pin violations.\n")
    (reports / "6_corner_slack.rpt").write_text(corner_report(
        setup or {"slow": 1.25, "fast": 2.5}, hold or {"slow": 0.4, "fast": 0.2}))
    return reports, logs


def test_known_run(tmp_path):
    assert flow_report.figures(*write_run(tmp_path)) == {
        "route_violations": 0, "setup_slack_ns": 1.25, "hold_slack_ns": 0.2}


def test_violations_add_up(tmp_path):
    fig = flow_report.figures(*write_run(tmp_path, violations=2, nets=1, pins=4))
    assert fig["route_violations"] == 7


@pytest.mark.parametrize("setup, hold, worst", [
    ({"slow": -0.31, "fast": 0.6}, {"slow": 0.05, "fast": 0.12}, (-0.31, 0.05)),
    ({"slow": 0.6, "fast": -0.31}, {"slow": 0.12, "fast": 0.05}, (-0.31, 0.05)),
    ({"slow": 0.6, "fast": 0.7}, {"slow": -0.02, "fast": 0.3}, (0.6, -0.02)),
    ({"slow": 0.7, "fast": 0.6}, {"slow": 0.3, "fast": -0.02}, (0.6, -0.02)),
])
def test_worst_corner_in_either_order(tmp_path, setup, hold, worst):
    fig = flow_report.figures(*write_run(tmp_path, setup=setup, hold=hold))
    assert (fig["setup_slack_ns"], fig["hold_slack_ns"]) == worst


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "6_corner_slack.rpt"])
def test_missing_report_fails(tmp_path, name):
    reports, logs = write_run(tmp_path)
    (reports / name).unlink()
    with pytest.raises(ReportError, match="missing report"):
        flow_report.figures(reports, logs)


@pytest.mark.parametrize("name", ["5_2_route.json", "5_2_route.log"])
def test_missing_log_fails(tmp_path, name):
    reports, logs = write_run(tmp_path)
    (logs / name).unlink()
    with pytest.raises(ReportError, match="missing report"):
        flow_report.figures(reports, logs)


def test_metric_against_report_fails(tmp_path):
    with pytest.raises(ReportError, match="lists 1 violations"):
        flow_report.figures(*write_run(tmp_path, violations=1, metric=0))


def test_garbled_metric_fails(tmp_path):
    reports, logs = write_run(tmp_path)
    (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": "none"}')
    with pytest.raises(ReportError):
        flow_report.figures(reports, logs)


def test_no_antenna_check_fails(tmp_path):
    reports, logs = write_run(tmp_path)
    (logs / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ReportError, match="antenna"):
        flow_report.figures(reports, logs)


def test_garbled_slack_fails(tmp_path):
    reports, logs = write_run(tmp_path)
    path = reports / "6_corner_slack.rpt"
    path.write_text(path.read_text().replace("worst slack max 1.2500", "worst slack max INF"))
    with pytest.raises(ReportError, match="reads 'INF'"):
        flow_report.figures(reports, logs)


def test_slack_that_disagrees_with_its_corners_fails(tmp_path):
    reports, logs = write_run(tmp_path)
    path = reports / "6_corner_slack.rpt"
    path.write_text(path.read_text().replace("worst slack min 0.2000", "worst slack min 0.4000"))
    with pytest.raises(ReportError, match="corners' worst"):
        flow_report.figures(reports, logs)


def test_missing_corner_fails(tmp_path):
    reports, logs = write_run(tmp_path)
    (reports / "6_corner_slack.rpt").write_text(
        corner_report({"slow": 1.0}, {"slow": 0.1}, corners="slow"))
    with pytest.raises(ReportError, match="corners are not"):
        flow_report.figures(reports, logs)


def test_main_prints_figures_and_fails_on_error(tmp_path, capsys):
    reports, logs = write_run(tmp_path)
    assert flow_report.main(["--reports", str(reports), "--logs", str(logs)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0", "setup_slack_ns = 1.2500", "hold_slack_ns = 0.2000"]
    (reports / "5_route_drc.rpt").unlink()
    assert flow_report.main(["--reports", str(reports), "--logs", str(logs)]) == 1
