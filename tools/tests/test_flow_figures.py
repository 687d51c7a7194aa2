"""Tests of the flow figures."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
import flow_figures as ff  # noqa: E402

TOOL = os.path.join(HERE, "..", "flow_figures.py")
CASES = os.path.join(HERE, "..", "..", "tests", "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def run(*names):
    return subprocess.run([sys.executable, TOOL, *map(case, names)], capture_output=True, text=True)


def test_known_reports():
    assert ff.route_violations(case("drc_clean.rpt")) == 0
    assert ff.route_violations(case("drc_two.rpt")) == 2
    assert ff.worst_slacks(case("timing_slow.rpt")) == (pytest.approx(0.0512), pytest.approx(0.2210))
    assert ff.worst_slacks(case("timing_violated.rpt"))[0] == pytest.approx(-0.1640)


@pytest.mark.parametrize("order", [("timing_slow.rpt", "timing_fast.rpt"),
                                   ("timing_fast.rpt", "timing_slow.rpt")])
def test_worst_corner_in_both_orders(order):
    # setup is worst at slow, hold at fast
    got = ff.figures(case("drc_two.rpt"), [case(name) for name in order])
    assert got == {"route_violations": 2, "setup_slack_ns": pytest.approx(0.0512),
                   "hold_slack_ns": pytest.approx(0.0831)}


def test_prints_three_figures():
    result = run("drc_clean.rpt", "timing_violated.rpt", "timing_fast.rpt")
    assert result.returncode == 0
    assert [line for line in result.stdout.splitlines() if "=" in line] == [
        "route_violations = 0", "setup_slack_ns = -0.1640", "hold_slack_ns = 0.0831"]


@pytest.mark.parametrize("names", [
    ("drc_missing.rpt", "timing_slow.rpt"),                        # no DRC report
    ("drc_garbled.rpt", "timing_slow.rpt"),                        # text with no violation entry
    ("drc_clean.rpt", "timing_slow.rpt", "timing_missing.rpt"),    # a corner's report missing
    ("drc_clean.rpt", "timing_slow.rpt", "timing_truncated.rpt"),  # the hold path cut off
    ("drc_clean.rpt", "timing_garbled.rpt"),                       # a slack that is not a number
    ("drc_clean.rpt", "drc_two.rpt"),                              # no path at all
])
def test_bad_reports_fail(names):
    result = run(*names)
    assert result.returncode != 0
    assert "=" not in result.stdout
