"""Figures of one ORFS run of the search, read from the flow's own reports and logs.

Prints route_violations (the detailed router's DRC violations plus antenna violations),
setup_slack_ns and hold_slack_ns (the worst over the flow's corners). A report that is missing,
or a line that does not read, stops it with an error.
"""
import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report: {path}")
    return path.read_text(errors="replace")


def drc_violations(drc_report, route_metrics):
    """Violations in the detailed router's DRC report, which must agree with its metric."""
    listed = len(re.findall(r"^\s*violation type:", read(drc_report), re.MULTILINE))
    try:
        metric = json.loads(read(route_metrics))["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{route_metrics}: no detailedroute__route__drc_errors ({error})")
    if not isinstance(metric, int) or metric < 0:
        raise ReportError(f"{route_metrics}: drc_errors reads {metric!r}")
    if metric != listed:
        raise ReportError(f"{drc_report} lists {listed} violations, the metric says {metric}")
    return metric


def antenna_violations(route_log):
    """Net and pin violations of the last antenna check in the detailed route's log."""
    text = read(route_log)
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if not nets or not pins:
        raise ReportError(f"{route_log}: no antenna check result")
    return int(nets[-1]) + int(pins[-1])


def slacks(corner_report):
    """Worst setup and hold slack, ns, over the corners, checked against each corner's groups."""
    text = read(corner_report)
    listed = re.search(r"^corners: (.+)$", text, re.MULTILINE)
    if not listed or tuple(listed[1].split()) != CORNERS:
        raise ReportError(f"{corner_report}: the run's corners are not {' '.join(CORNERS)}")
    worst = {}
    for check, kind in (("setup", "max"), ("hold", "min")):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{corner_report}: {len(found)} lines 'worst slack {kind}'")
        if not re.fullmatch(r"-?\d+(\.\d+)?", found[0]):
            raise ReportError(f"{corner_report}: worst slack {kind} reads {found[0]!r}")
        worst[check] = float(found[0])
    sections = re.split(r"^corner (\w+) (setup|hold)\s*$", text, flags=re.MULTILINE)
    seen = {}
    for corner, check, body in zip(sections[1::3], sections[2::3], sections[3::3]):
        groups = re.findall(r"^(\S[^\n]*?)\s+(-?\d+\.\d+)\s*$", body, re.MULTILINE)
        if not groups:
            raise ReportError(f"{corner_report}: no slack under corner {corner} {check}")
        seen[(corner, check)] = min(float(value) for _, value in groups)
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in seen:
                raise ReportError(f"{corner_report}: no section for corner {corner} {check}")
    for check in ("setup", "hold"):
        by_corner = min(seen[(corner, check)] for corner in CORNERS)
        if abs(by_corner - worst[check]) > 1e-3:
            raise ReportError(f"{corner_report}: worst {check} slack {worst[check]} but the "
                              f"corners' worst is {by_corner}")
    return worst["setup"], worst["hold"]


def figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    violations = (drc_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
                  + antenna_violations(logs / "5_2_route.log"))
    setup, hold = slacks(reports / "6_corner_slack.rpt")
    return {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--reports", required=True)
    parser.add_argument("--logs", required=True)
    args = parser.parse_args(argv)
    try:
        result = figures(args.reports, args.logs)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
