"""Worst slacks and routing violations from the reports of one flow run."""
import json
import math
import pathlib
import re
import sys

PLATFORM = "ihp-sg13g2"
DESIGN = "channel_ctrl"
CORNERS = ("slow", "fast")
AGREEMENT_NS = 0.001


class ReportError(Exception):
    """A report that is missing, garbled or inconsistent."""


def design_folder(run_dir, kind):
    return pathlib.Path(run_dir) / kind / PLATFORM / DESIGN / "base"


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"missing report {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"garbled metrics {path}: {error}") from None


def slack(text):
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"slack {text} is not a number of ns (no path timed?)")
    return value


def corner_slacks(text):
    """Worst setup and hold slack of each corner, over its path groups, from the corner report."""
    groups = {}
    block = None
    for line in text.splitlines():
        line = line.strip()
        if not line or re.fullmatch(r"-+", line) or re.fullmatch(r"Group\s+Slack", line):
            continue
        header = re.fullmatch(r"corner (\w+) (setup|hold)", line)
        if header:
            block = (header.group(1), header.group(2))
            groups[block] = []
            continue
        row = re.fullmatch(r"(\S.*?)\s+(\S+)", line)
        if row and block is not None:
            try:
                groups[block].append(slack(row.group(2)))
            except ValueError:
                raise ReportError(f"unparsed slack in the corner report: {line!r}") from None
            continue
        raise ReportError(f"unparsed line in the corner report: {line!r}")
    slacks = {}
    for corner in CORNERS:
        slacks[corner] = {}
        for check in ("setup", "hold"):
            if not groups.get((corner, check)):
                raise ReportError(f"the corner report has no {check} slack at corner {corner}")
            slacks[corner][check] = min(groups[(corner, check)])
    return slacks


def worst_slacks(slacks, metrics):
    """Worst setup and hold slack over the corners, checked against the flow's metrics."""
    worst = {}
    for check in ("setup", "hold"):
        worst[check] = min(slacks[corner][check] for corner in CORNERS)
        key = f"finish__timing__{check}__ws"
        if key not in metrics:
            raise ReportError(f"the final metrics have no {key}")
        if abs(float(metrics[key]) - worst[check]) > AGREEMENT_NS:
            raise ReportError(f"{key} = {metrics[key]} disagrees with the corner report's "
                              f"{worst[check]}")
    return worst


def route_violations(metrics, drc_text):
    """Violations after detailed routing, from its metrics and its DRC report."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ReportError(f"the routing metrics have no {key}")
    count = metrics[key]
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"{key} = {count!r} is not a count")
    listed = len(re.findall(r"^\s*violation type:", drc_text, flags=re.MULTILINE))
    if listed != count:
        raise ReportError(f"the DRC report lists {listed} violations, the metrics {count}")
    return count


def figures(run_dir):
    reports = design_folder(run_dir, "reports")
    logs = design_folder(run_dir, "logs")
    slacks = corner_slacks(read(reports / "6_corner_slacks.rpt"))
    worst = worst_slacks(slacks, read_metrics(logs / "6_report.json"))
    violations = route_violations(read_metrics(logs / "5_2_route.json"),
                                  read(reports / "5_route_drc.rpt"))
    return slacks, worst, violations


def main(argv):
    if len(argv) != 2:
        print("usage: reports.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        slacks, worst, violations = figures(argv[1])
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"flow: {corner} corner, setup slack {slacks[corner]['setup']:.4f} ns, "
              f"hold slack {slacks[corner]['hold']:.4f} ns")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
