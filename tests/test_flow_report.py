import os
import subprocess
import sys

import pytest

from flow.flow_report import ReportError, route_violations, timing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_route_takes_the_last_pass():
    assert route_violations(case("route.log")) == 0
    text = case("route.log").replace("Number of violations = 0.", "Number of violations = 3.")
    assert route_violations(text) == 3


def test_route_without_its_end_fails():
    with pytest.raises(ReportError):
        route_violations(case("route.log").replace("Complete detail routing.", ""))


def test_route_without_a_count_fails():
    text = "\n".join(line for line in case("route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(ReportError):
        route_violations(text)


def test_route_with_a_garbled_count_fails():
    text = case("route.log").replace("Number of violations = 0.", "Number of violations = many.")
    with pytest.raises(ReportError):
        route_violations(text)


def test_timing_reads_every_corner():
    slack, cells, area = timing(case("slack.log"))
    assert slack["setup"] == {"slow": 0.4357, "slow_hot": 0.6001, "fast": 1.0778}
    assert slack["hold"] == {"slow": 0.9063, "slow_hot": 0.9002, "fast": 0.2786}
    assert cells == 186
    assert area == 2163


@pytest.mark.parametrize("line", ["setup_slack fast = 1.0778", "hold_slack slow_hot = 0.9002"])
def test_timing_without_a_corner_fails(line):
    with pytest.raises(ReportError):
        timing(case("slack.log").replace(line, ""))


def test_timing_with_a_garbled_slack_fails():
    with pytest.raises(ReportError):
        timing(case("slack.log").replace("hold_slack fast = 0.2786", "hold_slack fast = 0.27.86"))


def test_timing_without_paths_fails():
    with pytest.raises(ReportError):
        timing(case("slack.log").replace("setup_slack slow = 0.4357", "setup_slack slow = 1e+30"))


def test_timing_with_constraint_problems_fails():
    with pytest.raises(ReportError):
        timing(case("slack.log").replace("constraint_problems = 0", "constraint_problems = 2"))
    with pytest.raises(ReportError):
        timing(case("slack.log").replace("constraint_problems = 0\n", ""))


def run_report(tmp_path, slack_text, route_text=None):
    slack_log = tmp_path / "slack.log"
    slack_log.write_text(slack_text)
    route_log = tmp_path / "route.log"
    if route_text is not None:
        route_log.write_text(route_text)
    return subprocess.run([sys.executable, os.path.join(ROOT, "flow", "flow_report.py"),
                           "--route-log", str(route_log), "--slack-log", str(slack_log)],
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): value.strip() for name, value in
            (line.split("=") for line in output.splitlines() if " = " in line)}


def test_report_prints_the_worst_corner(tmp_path):
    result = run_report(tmp_path, case("slack.log"), case("route.log"))
    assert result.returncode == 0, result.stdout
    assert figures(result.stdout) == {"route_violations": "0", "setup_slack_ns": "0.4357",
                                      "hold_slack_ns": "0.2786", "cells": "186", "area_um2": "2163"}


def test_report_picks_the_worst_in_either_order(tmp_path):
    text = case("slack.log").replace("setup_slack slow = 0.4357", "setup_slack slow = 1.5")
    text = text.replace("hold_slack fast = 0.2786", "hold_slack fast = 2.0")
    text = text.replace("setup_slack slow_hot = 0.6001", "setup_slack slow_hot = -0.25")
    result = run_report(tmp_path, text, case("route.log"))
    assert result.returncode == 0, result.stdout
    assert figures(result.stdout)["setup_slack_ns"] == "-0.2500"
    assert figures(result.stdout)["hold_slack_ns"] == "0.9002"


def test_report_without_the_route_log_fails(tmp_path):
    result = run_report(tmp_path, case("slack.log"))
    assert result.returncode != 0
    assert " = " not in result.stdout
