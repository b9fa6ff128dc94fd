"""Tests of scripts/flow_report.py."""
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SCRIPT = ROOT / "scripts/flow_report.py"
ROUTE = CASES / "flow_route.json"
SLOW = CASES / "flow_timing_slow.txt"
FAST = CASES / "flow_timing_fast.txt"


def run(route, *timing):
    print(f"flow_report on {pathlib.Path(route).name} and {[pathlib.Path(t).name for t in timing]}")
    return subprocess.run([sys.executable, str(SCRIPT), "--route", str(route)] +
                          [str(t) for t in timing], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def timing(path, corner, setup, hold):
    path.write_text(f"corner = {corner}\nunconstrained_ports = 0\nsetup_slack_ns = {setup}\n"
                    f"hold_slack_ns = {hold}\n")
    return path


def route(path, drc, antenna):
    path.write_text(json.dumps({"detailedroute__route__drc_errors": drc,
                                "detailedroute__antenna__violating__nets": antenna}))
    return path


# Read the recorded run: the worst of both corners, in both orders
@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_recorded_run(order):
    assert figures(run(ROUTE, *order)) == {
        "route_violations": 0, "setup_slack_ns": 0.0391, "hold_slack_ns": 0.0286}


def test_stdout_holds_only_figures():
    assert run(ROUTE, SLOW, FAST).stdout.splitlines() == [
        "route_violations = 0", "setup_slack_ns = 0.0391", "hold_slack_ns = 0.0286"]


# Add up routing and antenna violations
def test_route_violations_add_up(tmp_path):
    result = run(route(tmp_path / "route.json", 3, 2), SLOW, FAST)
    assert figures(result)["route_violations"] == 5


# Keep a negative slack's sign, whichever corner holds it
def test_negative_slack_kept(tmp_path):
    slow = timing(tmp_path / "slow.txt", "slow", -0.1234, 0.2)
    fast = timing(tmp_path / "fast.txt", "fast", 0.5, -0.0071)
    for order in [(slow, fast), (fast, slow)]:
        values = figures(run(ROUTE, *order))
        assert values["setup_slack_ns"] == -0.1234
        assert values["hold_slack_ns"] == -0.0071


# Fail on a missing or garbled report
def expect_failure(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow_report:" in result.stderr


def test_missing_reports_fail(tmp_path):
    expect_failure(run(tmp_path / "no_route.json", SLOW, FAST))
    expect_failure(run(ROUTE, SLOW, tmp_path / "no_timing.txt"))


@pytest.mark.parametrize("text", [
    "{\"detailedroute__route__drc_errors\": 0,",
    "{\"detailedroute__route__drc_errors\": 0}",
    "{\"detailedroute__route__drc_errors\": \"0\", \"detailedroute__antenna__violating__nets\": 0}",
    "{\"detailedroute__route__drc_errors\": -1, \"detailedroute__antenna__violating__nets\": 0}",
    "[0, 0]",
    "",
])
def test_garbled_route_fails(tmp_path, text):
    path = tmp_path / "route.json"
    path.write_text(text)
    expect_failure(run(path, SLOW, FAST))


BOUNDED = "corner = slow\nunconstrained_ports = 0\n"


@pytest.mark.parametrize("text", [
    BOUNDED + "setup_slack_ns = abc\nhold_slack_ns = 0.1\n",
    BOUNDED + "setup_slack_ns = 0.1\n",
    BOUNDED + "setup_slack_ns = 0.1\nhold_slack_ns = 0.1\nhold_slack_ns = 0.2\n",
    BOUNDED + "setup_slack_ns = 1e+30\nhold_slack_ns = 0.1\n",
    BOUNDED + "setup_slack_ns = nan\nhold_slack_ns = 0.1\n",
    "unconstrained_ports = 0\nsetup_slack_ns = 0.1\nhold_slack_ns = 0.1\n",
    "corner = slow\nunconstrained_ports = 2\nsetup_slack_ns = 0.1\nhold_slack_ns = 0.1\n",
    "corner = slow\nsetup_slack_ns = 0.1\nhold_slack_ns = 0.1\n",
    "",
])
def test_garbled_timing_fails(tmp_path, text):
    path = tmp_path / "timing.txt"
    path.write_text(text)
    expect_failure(run(ROUTE, path, FAST))


def test_corner_twice_fails():
    expect_failure(run(ROUTE, SLOW, SLOW))
