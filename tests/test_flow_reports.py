# Flow's report readers

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import run_flow as rf  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ---- route violations

def test_route_last_count():
    assert rf.route_violations(read("flow_route_excerpt.log")) == 2


def test_route_last_count_not_the_largest_or_first():
    text = ("[INFO DRT-0199]   Number of violations = 0.\n"
            "[INFO DRT-0199]   Number of violations = 17.\n"
            "[INFO DRT-0198] Complete detail routing.\n")
    assert rf.route_violations(text) == 17
    text = ("[INFO DRT-0199]   Number of violations = 17.\n"
            "[INFO DRT-0199]   Number of violations = 0.\n"
            "[INFO DRT-0198] Complete detail routing.\n")
    assert rf.route_violations(text) == 0


def test_route_unfinished_fails():
    text = read("flow_route_excerpt.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(rf.ReportError):
        rf.route_violations(text)


@pytest.mark.parametrize("text", [
    "",
    "[INFO DRT-0198] Complete detail routing.\n",
    "[INFO DRT-0199]   Number of violations = many.\n[INFO DRT-0198] Complete detail routing.\n",
    "[INFO DRT-0199]   Number of violations = -3.\n[INFO DRT-0198] Complete detail routing.\n",
])
def test_route_missing_or_garbled_fails(text):
    with pytest.raises(rf.ReportError):
        rf.route_violations(text)


# ---- slack

def test_slack_known_values():
    setup, hold = rf.worst_slacks(read("flow_slack_excerpt.txt"))
    assert setup == pytest.approx(798.5552)
    assert hold == pytest.approx(-0.0421)


def test_slack_order_and_sign():
    setup, hold = rf.worst_slacks("khc_slack hold 0.25\nkhc_slack setup -1.5\n")
    assert (setup, hold) == (-1.5, 0.25)
    setup, hold = rf.worst_slacks("khc_slack setup 0.25\nkhc_slack hold -1.5\n")
    assert (setup, hold) == (0.25, -1.5)


@pytest.mark.parametrize("text", [
    "",
    "khc_slack setup 1.0\n",
    "khc_slack hold 1.0\n",
    "khc_slack setup 1.0\nkhc_slack hold\n",
    "khc_slack setup 1.0\nkhc_slack hold fast\n",
    "khc_slack setup 1.0\nkhc_slack hold 0.1\nkhc_slack hold 0.2\n",
    "khc_slack setup 1.0\nkhc_slack recovery 0.1\nkhc_slack hold 0.2\n",
    "khc_slack setup 1e+30\nkhc_slack hold 0.2\n",
    "khc_slack setup nan\nkhc_slack hold 0.2\n",
])
def test_slack_missing_or_garbled_fails(text):
    with pytest.raises(rf.ReportError):
        rf.worst_slacks(text)
