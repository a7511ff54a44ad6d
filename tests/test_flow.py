import json

import pytest

from fielo import flow

REPORT = """\
[INFO ODB-0227] LEF file: sky130_fd_sc_hd_merged.lef
fielo setup_slack_ns slow 2.9310
fielo hold_slack_ns slow 0.7353
Startpoint: u_count.count[0]
fielo setup_slack_ns fast 5.1020
fielo hold_slack_ns fast 0.0957
Total                  1.12e-06   3.44e-07   1.05e-07   1.57e-06 100.0%
fielo power_w typical 1.572642e-06
"""


def without(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start))


def test_worst_corner_wins():
    figures = flow.report_figures(REPORT)
    assert figures["setup_slack_ns"] == pytest.approx(2.931)
    assert figures["hold_slack_ns"] == pytest.approx(0.0957)
    assert figures["setup_slack_fast_ns"] == pytest.approx(5.102)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.7353)


def test_negative_slack_is_kept():
    text = REPORT.replace("hold_slack_ns fast 0.0957", "hold_slack_ns fast -0.0120")
    assert flow.report_figures(text)["hold_slack_ns"] == pytest.approx(-0.012)


def test_power_and_current():
    figures = flow.report_figures(REPORT)
    assert figures["power_uw"] == pytest.approx(1.572642)
    assert figures["idd_ua"] == pytest.approx(1.572642 / 1.8)


@pytest.mark.parametrize("line", ["fielo setup_slack_ns slow", "fielo hold_slack_ns fast", "fielo power_w"])
def test_missing_line_fails(line):
    with pytest.raises(flow.FlowError):
        flow.report_figures(without(REPORT, line))


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.report_figures("")


@pytest.mark.parametrize("value", ["nan", "inf", "1e+30", "-1e+30", "1.2.3"])
def test_untimed_or_garbled_slack_fails(value):
    with pytest.raises(flow.FlowError):
        flow.report_figures(REPORT.replace("0.0957", value))


def test_zero_power_fails():
    with pytest.raises(flow.FlowError):
        flow.report_figures(REPORT.replace("1.572642e-06", "0.000000e+00"))


def test_route_violations():
    metrics = {"detailedroute__route__drc_errors__iter:0": 18, "detailedroute__route__drc_errors": 0}
    assert flow.route_violations(json.dumps(metrics)) == 0
    metrics["detailedroute__route__drc_errors"] = 3
    assert flow.route_violations(json.dumps(metrics)) == 3


@pytest.mark.parametrize("text", ["", "{", json.dumps({"detailedroute__route__drc_errors__iter:0": 18}),
                                  json.dumps({"detailedroute__route__drc_errors": "none"})])
def test_route_violations_unreadable(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)
