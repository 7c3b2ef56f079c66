import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import sequencer_flow as flow  # noqa: E402

STA_LOG = """Startpoint: rst_n (input port clocked by clk)
           37.54   slack (MET)
setup_slack_ns = 37.332
hold_slack_ns = 0.820
cells = 143
area_um2 = 1721.7
"""

DRC_REPORT = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 4.2 ) - ( 10.3, 4.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 PIN/VPWR
\tbbox = ( 20.0, 8.1 ) - ( 20.2, 8.3 ) on Layer met2
"""


def write_route(tmp_path, drc, antenna, report=""):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({
        "detailedroute__route__drc_errors__iter:0": 125,
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
    }))
    drc_path = tmp_path / "5_route_drc.rpt"
    drc_path.write_text(report)
    return metrics, drc_path


def test_sta_figures():
    figures = flow.read_figures(STA_LOG, flow.STA_FIGURES)
    assert figures == {"setup_slack_ns": 37.332, "hold_slack_ns": 0.82, "cells": 143, "area_um2": 1721.7}


def test_sta_missing_figure_fails():
    with pytest.raises(flow.FlowError):
        flow.read_figures(STA_LOG.replace("hold_slack_ns", "hold_slack"), flow.STA_FIGURES)


def test_sta_garbled_figure_fails():
    with pytest.raises(flow.FlowError):
        flow.read_figures(STA_LOG.replace("0.820", "INF?"), flow.STA_FIGURES)


def test_sta_empty_log_fails():
    with pytest.raises(flow.FlowError):
        flow.read_figures("", flow.STA_FIGURES)


@pytest.mark.parametrize("setup, hold, worst", [(37.3, 0.8, 0.8), (0.8, 37.3, 0.8), (-0.2, 0.5, -0.2), (0.5, -0.2, -0.2)])
def test_worst_slack_in_both_orders(setup, hold, worst):
    assert flow.worst_slack({"setup_slack_ns": setup, "hold_slack_ns": hold}) == worst


def test_corner_slack_is_the_worst_view_in_both_orders():
    hot = {"setup_slack_ns": 37.3, "hold_slack_ns": 0.82}
    cold = {"setup_slack_ns": 36.9, "hold_slack_ns": 0.41}
    assert flow.corner_slack([hot, cold]) == 0.41
    assert flow.corner_slack([cold, hot]) == 0.41


def test_drc_report_count():
    assert flow.count_drc_report(DRC_REPORT) == 2
    assert flow.count_drc_report("") == 0


def test_route_clean(tmp_path):
    assert flow.route_violations(*write_route(tmp_path, 0, 0)) == (0, 0)


def test_route_violations_counted(tmp_path):
    assert flow.route_violations(*write_route(tmp_path, 2, 3, DRC_REPORT)) == (2, 3)


def test_route_report_disagrees_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(*write_route(tmp_path, 0, 0, DRC_REPORT))


def test_route_missing_metric_fails(tmp_path):
    metrics, drc_path = write_route(tmp_path, 0, 0)
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, drc_path)


def test_route_garbled_metrics_fail(tmp_path):
    metrics, drc_path = write_route(tmp_path, 0, 0)
    metrics.write_text("{ not json")
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, drc_path)


def test_route_negative_count_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(*write_route(tmp_path, -1, 0))


def test_route_missing_report_fails(tmp_path):
    metrics, drc_path = write_route(tmp_path, 0, 0)
    drc_path.unlink()
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, drc_path)


def test_die_area(tmp_path):
    report = tmp_path / "6_report.json"
    report.write_text(json.dumps({"finish__design__die__area": 4716.26}))
    assert flow.die_area(report) == 4716.26


@pytest.mark.parametrize("text", ['{"finish__design__core__area": 4143.97}', '{"finish__design__die__area": 0}', "garbled"])
def test_die_area_missing_or_garbled_fails(tmp_path, text):
    report = tmp_path / "6_report.json"
    report.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.die_area(report)
