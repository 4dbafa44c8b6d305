"""Figures of the kw_cal flow run: worst slack over the timing corners, routing violations, size.

python3 -m meas.flow build/flow
"""

import json
import os
import re
import sys

CORNERS = ("slow", "fast")
SLACK = re.compile(r"^corner (\S+) setup_ns (\S+) hold_ns (\S+)$")
PLATFORM_DIR = os.path.join("ihp-sg13g2", "kw_cal", "base")


class FlowReportError(ValueError):
    """A report of the flow is missing, garbled or incomplete."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowReportError(f"{what}: '{text}' is not finite")
    return value


def read_slack(text, corners=CORNERS):
    """{corner: (setup_ns, hold_ns)} from flow/slack.tcl's lines, every corner exactly once."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK.match(line.strip())
        if not match:
            raise FlowReportError(f"unparsed slack line: {line!r}")
        corner = match.group(1)
        if corner in slack:
            raise FlowReportError(f"corner {corner} reported twice")
        slack[corner] = (number(match.group(2), f"{corner} setup"),
                         number(match.group(3), f"{corner} hold"))
    missing = [c for c in corners if c not in slack]
    if missing:
        raise FlowReportError(f"no slack for corner {', '.join(missing)}")
    return slack


def worst(slack):
    """Worst (least) setup and hold slack over the corners."""
    return (min(setup for setup, _ in slack.values()),
            min(hold for _, hold in slack.values()))


def metric(metrics, key, what):
    if key not in metrics:
        raise FlowReportError(f"{what}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"{what}: {key} is {value!r}")
    return value


def read_metrics(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: {error}") from None


def route_violations(metrics):
    count = metric(metrics, "detailedroute__route__drc_errors", "detailed route")
    if count < 0 or count != int(count):
        raise FlowReportError(f"detailed route: {count} violations")
    return int(count)


def figures(work):
    logs = os.path.join(work, "logs", PLATFORM_DIR)
    try:
        with open(os.path.join(work, "slack.txt")) as handle:
            slack = read_slack(handle.read())
    except OSError as error:
        raise FlowReportError(f"slack report: {error.strerror}") from None
    setup, hold = worst(slack)
    route = read_metrics(os.path.join(logs, "5_2_route.json"))
    finish = read_metrics(os.path.join(logs, "6_report.json"))
    out = {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": route_violations(route)}
    for corner in CORNERS:
        out[f"setup_slack_{corner}_ns"], out[f"hold_slack_{corner}_ns"] = slack[corner]
    out["cells"] = int(metric(finish, "finish__design__instance__count__stdcell", "finish"))
    out["cell_area_um2"] = metric(finish, "finish__design__instance__area__stdcell", "finish")
    return out


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m meas.flow WORK_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(argv[0])
    except FlowReportError as error:
        print(f"meas.flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
