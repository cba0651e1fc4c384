# ----------------------------------------------------------------------------
# test_flow_report.py  known answers for the flow report reader
# ----------------------------------------------------------------------------
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_report  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SLACK = os.path.join(CASES, "flow_corner_slack.rpt")
NO_PATHS = os.path.join(CASES, "flow_corner_slack_no_paths.rpt")
ROUTE = os.path.join(CASES, "flow_route.json")


def slack_text():
    with open(SLACK) as handle:
        return handle.read()


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_figures_known_answer():
    assert flow_report.figures(SLACK, ROUTE) == [
        "setup_slack_slow_ns = 50.1118",
        "setup_slack_fast_ns = 51.3382",
        "hold_slack_slow_ns = 0.2457",
        "hold_slack_fast_ns = 0.1238",
        "route_violations = 2",
    ]


def test_worst_group_in_either_order():
    # The worst group comes second at slow setup and fast hold, first at slow
    # hold and fast setup.
    worst = flow_report.read_slack(SLACK)
    assert worst[("slow", "setup")] == 50.1118
    assert worst[("slow", "hold")] == 0.2457
    assert worst[("fast", "setup")] == 51.3382
    assert worst[("fast", "hold")] == 0.1238


def test_sections_found_by_title_not_position(tmp_path):
    blocks = slack_text().split("=" * 74)
    reordered = "=" * 74 + ("=" * 74).join(reversed([b for b in blocks if b.strip()]))
    worst = flow_report.read_slack(write(tmp_path, "reordered.rpt", reordered))
    assert worst == flow_report.read_slack(SLACK)


def test_negative_slack(tmp_path):
    text = slack_text().replace("0.1238", "-0.0213")
    worst = flow_report.read_slack(write(tmp_path, "negative.rpt", text))
    assert worst[("fast", "hold")] == -0.0213


def test_main_prints_figures(capsys):
    assert flow_report.main(["--slack", SLACK, "--route", ROUTE]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "setup_slack_slow_ns = 50.1118"
    assert lines[-1] == "route_violations = 2"


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------
def test_no_paths_fails():
    with pytest.raises(flow_report.ReportError, match="unparsed line 'No paths found.'"):
        flow_report.read_slack(NO_PATHS)


def test_missing_corner_fails(tmp_path):
    text = slack_text().replace("corner fast hold", "corner typ hold")
    with pytest.raises(flow_report.ReportError, match="no section for corner fast hold"):
        flow_report.read_slack(write(tmp_path, "no_fast.rpt", text))


def test_empty_section_fails(tmp_path):
    text = slack_text().replace("clk                                     0.3704\n", "")
    text = text.replace("asynchronous                            0.2457\n", "")
    with pytest.raises(flow_report.ReportError, match="no path groups for corner slow hold"):
        flow_report.read_slack(write(tmp_path, "empty.rpt", text))


def test_garbled_value_fails(tmp_path):
    text = slack_text().replace("50.1118", "50.11x8")
    with pytest.raises(flow_report.ReportError, match="unparsed line"):
        flow_report.read_slack(write(tmp_path, "garbled.rpt", text))


def test_repeated_section_fails(tmp_path):
    with pytest.raises(flow_report.ReportError, match="twice"):
        flow_report.read_slack(write(tmp_path, "twice.rpt", slack_text() * 2))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_report.ReportError, match="No such file"):
        flow_report.read_slack(str(tmp_path / "absent.rpt"))


def test_missing_route_key_fails(tmp_path):
    with open(ROUTE) as handle:
        metrics = json.load(handle)
    del metrics["detailedroute__route__drc_errors"]
    path = write(tmp_path, "route.json", json.dumps(metrics))
    with pytest.raises(flow_report.ReportError, match="no detailedroute__route__drc_errors"):
        flow_report.read_route_violations(path)


@pytest.mark.parametrize("value", ['"none"', "null", "1.5", "-1", "true"])
def test_route_value_not_a_count_fails(tmp_path, value):
    path = write(tmp_path, "route.json", '{"detailedroute__route__drc_errors": %s}' % value)
    with pytest.raises(flow_report.ReportError, match="not a count"):
        flow_report.read_route_violations(path)


def test_route_not_json_fails(tmp_path):
    path = write(tmp_path, "route.json", '{"detailedroute__route__drc_errors": 0')
    with pytest.raises(flow_report.ReportError, match="not JSON"):
        flow_report.read_route_violations(path)


def test_main_fails_without_output(tmp_path, capsys):
    status = flow_report.main(["--slack", NO_PATHS, "--route", ROUTE])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert "flow_report:" in captured.err
