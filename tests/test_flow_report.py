import pytest

from cal_flow import FlowFailed, read_route_violations, read_slack


def slack_report(slow_setup, fast_setup, slow_hold, fast_hold):
    return (f"slow setup {slow_setup}\nslow hold {slow_hold}\nfast setup {fast_setup}\nfast hold {fast_hold}\n"
            "cells 11044\ncore_area_um2 293557.8\n")


def write(tmp_path, text, name="cal_slack.rpt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# SLACK

def test_slack_known_answer(cases):
    figures = read_slack(cases / "flow_slack.rpt")
    assert figures == {"setup_slack_ns": 71.3042, "hold_slack_ns": 0.1316, "cells": 11263, "area_um2": 293557.8}


@pytest.mark.parametrize("slow, fast", [(24.6985, 64.2707), (64.2707, 24.6985), (-0.52, 3.1), (3.1, -0.52)])
def test_worst_setup_in_either_order(tmp_path, slow, fast):
    figures = read_slack(write(tmp_path, slack_report(slow, fast, 0.8, 0.2)))
    assert figures["setup_slack_ns"] == min(slow, fast)
    assert figures["hold_slack_ns"] == 0.2


@pytest.mark.parametrize("slow, fast", [(0.8154, 0.226), (0.226, 0.8154), (-0.04, 0.02), (0.02, -0.04)])
def test_worst_hold_in_either_order(tmp_path, slow, fast):
    figures = read_slack(write(tmp_path, slack_report(30.0, 60.0, slow, fast)))
    assert figures["hold_slack_ns"] == min(slow, fast)
    assert figures["setup_slack_ns"] == 30.0


def test_missing_slack_report(tmp_path):
    with pytest.raises(FlowFailed, match="can't read"):
        read_slack(tmp_path / "cal_slack.rpt")


@pytest.mark.parametrize("old, new, message", [
    ("fast hold 0.1316\n", "", "no fast hold"),
    ("cells 11263\n", "", "no cells"),
    ("slow setup 71.3042", "slow setup 71.30.42", "no number"),
    ("slow setup 71.3042", "slow setup nan", "no finite number"),
    ("fast hold 0.1316", "fast hold -inf", "no finite number"),
    ("cells 11263", "cells 11263.5", "no number"),
    ("fast hold 0.1316", "fast hold", "unexpected line"),
    ("fast hold 0.1316", "typical hold 0.1316", "unexpected line"),
    ("slow hold 0.4187", "slow hold 0.4187\nslow hold 0.9", "slow hold twice"),
])
def test_garbled_slack_report_fails(cases, tmp_path, old, new, message):
    text = (cases / "flow_slack.rpt").read_text()
    assert old in text
    with pytest.raises(FlowFailed, match=message):
        read_slack(write(tmp_path, text.replace(old, new)))


def test_empty_slack_report_fails(tmp_path):
    with pytest.raises(FlowFailed, match="no slow setup"):
        read_slack(write(tmp_path, ""))


# ROUTE

def test_route_known_answer(cases):
    assert read_route_violations(cases / "flow_route.log") == 0


def test_route_takes_the_last_run(cases, tmp_path):
    text = (cases / "flow_route.log").read_text()
    last = text.rindex("Number of violations = 0.")
    text = text[:last] + "Number of violations = 3." + text[last + len("Number of violations = 0."):]
    assert read_route_violations(write(tmp_path, text, "5_2_route.log")) == 3


def test_missing_route_log(tmp_path):
    with pytest.raises(FlowFailed, match="can't read"):
        read_route_violations(tmp_path / "5_2_route.log")


@pytest.mark.parametrize("old, new, message", [
    ("Number of violations = 0.", "Number of violations = none.", "unexpected line"),
    ("Number of violations = 0.", "Number of violations = -1.", "unexpected line"),
    ("Number of violations = 0.", "Number of violations = 0", "unexpected line"),
])
def test_garbled_route_log_fails(cases, tmp_path, old, new, message):
    text = (cases / "flow_route.log").read_text()
    with pytest.raises(FlowFailed, match=message):
        read_route_violations(write(tmp_path, text.replace(old, new), "5_2_route.log"))


def test_route_log_without_count_fails(cases, tmp_path):
    lines = [line for line in (cases / "flow_route.log").read_text().splitlines() if "DRT-0199" not in line]
    with pytest.raises(FlowFailed, match="no violation count"):
        read_route_violations(write(tmp_path, "\n".join(lines), "5_2_route.log"))
