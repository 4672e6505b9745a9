import json
import math
import re
import sys
from pathlib import Path

STAGE_PATH = Path("sky130hd") / "sigtide" / "base"
SLACK_REPORT = "6_corner_slack.rpt"
ROUTE_METRICS = "5_2_route.json"
ROUTE_KEY = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")

# OpenSTA gives about 1e30 where a corner has no constrained path.
NO_PATH_NS = 1e20

SLACK_LINE = re.compile(r"^(setup|hold) (\w+) (-?\d+\.\d+)$")


class FlowReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"{path}: no such report ({error.strerror})") from None


# CORNER SLACK

def read_slack(text):
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowReportError(f"slack report line {number} unparsed: {line!r}")
        check, corner, value = match.group(1), match.group(2), float(match.group(3))
        if (check, corner) in slacks:
            raise FlowReportError(f"slack report gives {check} at {corner} twice")
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowReportError(f"{check} at {corner} has no constrained path ({value})")
        slacks[check, corner] = value
    return slacks


def worst_slack(slacks, check, corners=CORNERS):
    missing = [corner for corner in corners if (check, corner) not in slacks]
    if missing:
        raise FlowReportError(f"no {check} slack at {', '.join(missing)}")
    return min(slacks[check, corner] for corner in corners)


# DETAILED ROUTE

def read_route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"route metrics unparsed: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FlowReportError(f"route metrics lack {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowReportError(f"{ROUTE_KEY} is not a count: {count!r}")
    return count


# FIGURES

def figures(work):
    work = Path(work)
    slacks = read_slack(read_text(work / "reports" / STAGE_PATH / SLACK_REPORT))
    route = read_route_violations(read_text(work / "logs" / STAGE_PATH / ROUTE_METRICS))
    return {
        "route_violations": route,
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
    }


def format_figures(values):
    return [
        f"route_violations = {values['route_violations']}",
        f"setup_slack_ns = {values['setup_slack_ns']:.4f}",
        f"hold_slack_ns = {values['hold_slack_ns']:.4f}",
    ]


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except FlowReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print("\n".join(format_figures(values)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
