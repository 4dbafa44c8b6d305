"""Flow figures from known slack lines and metric files (no flow run)."""

import json

import pytest

from meas import flow

SLACK = "corner slow setup_ns 1.2500 hold_ns 0.3100\ncorner fast setup_ns 3.4000 hold_ns 0.0800\n"


def test_known_slack_lines():
    slack = flow.read_slack(SLACK)
    assert slack == {"slow": (1.25, 0.31), "fast": (3.4, 0.08)}


def test_worst_is_picked_in_either_order():
    swapped = "corner fast setup_ns 1.2500 hold_ns 0.3100\ncorner slow setup_ns 3.4000 hold_ns 0.0800\n"
    assert flow.worst(flow.read_slack(SLACK)) == (1.25, 0.08)
    assert flow.worst(flow.read_slack(swapped)) == (1.25, 0.08)


def test_negative_slack_stays_negative():
    text = "corner slow setup_ns -0.4200 hold_ns 0.0500\ncorner fast setup_ns 2.0000 hold_ns -0.0100\n"
    assert flow.worst(flow.read_slack(text)) == (-0.42, -0.01)


@pytest.mark.parametrize("text", [
    "corner slow setup_ns 1.2500 hold_ns 0.3100\n",
    "corner slow setup_ns 1.25 hold_ns 0.31\ncorner fast setup_ns INF hold_ns 0.08\n",
    "corner slow setup_ns 1.25 hold_ns 0.31\ncorner fast setup_ns abc hold_ns 0.08\n",
    "corner slow setup_ns 1.25 hold_ns 0.31\ncorner fast setup_ns 3.4\n",
    "corner slow setup_ns 1.25 hold_ns 0.31\ncorner slow setup_ns 1.25 hold_ns 0.31\n",
    "",
])
def test_garbled_or_missing_slack_fails(text):
    with pytest.raises(flow.FlowReportError):
        flow.read_slack(text)


def test_route_violations():
    assert flow.route_violations({"detailedroute__route__drc_errors": 0}) == 0
    assert flow.route_violations({"detailedroute__route__drc_errors": 7}) == 7
    with pytest.raises(flow.FlowReportError):
        flow.route_violations({})
    with pytest.raises(flow.FlowReportError):
        flow.route_violations({"detailedroute__route__drc_errors": "N/A"})


def write_run(root, slack=SLACK, route=None, finish=None):
    logs = root / "logs" / "ihp-sg13g2" / "kw_cal" / "base"
    logs.mkdir(parents=True)
    if slack is not None:
        (root / "slack.txt").write_text(slack)
    if route is not None:
        (logs / "5_2_route.json").write_text(route)
    if finish is not None:
        (logs / "6_report.json").write_text(finish)


FINISH = json.dumps({"finish__design__instance__count__stdcell": 1200,
                     "finish__design__instance__area__stdcell": 9100.5})
ROUTE = json.dumps({"detailedroute__route__drc_errors": 2})


def test_figures_of_a_whole_run(tmp_path):
    write_run(tmp_path, route=ROUTE, finish=FINISH)
    values = flow.figures(str(tmp_path))
    assert values["setup_slack_ns"] == 1.25
    assert values["hold_slack_ns"] == 0.08
    assert values["violations"] == 2
    assert values["cells"] == 1200


@pytest.mark.parametrize("missing", ["slack", "route", "finish"])
def test_a_missing_report_fails(tmp_path, missing):
    parts = {"slack": SLACK, "route": ROUTE, "finish": FINISH}
    parts[missing] = None
    write_run(tmp_path, **parts)
    assert flow.main([str(tmp_path)]) == 1


def test_a_truncated_metric_file_fails(tmp_path):
    write_run(tmp_path, route=ROUTE[:20], finish=FINISH)
    assert flow.main([str(tmp_path)]) == 1
