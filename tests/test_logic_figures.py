# Logic bench's figure reader

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "logic"))
import run_logic as rl  # noqa: E402

NAMES = ["cases", "checks", "failures"]


def test_known_counts():
    text = "trim LSB 35.90 uV\nresult cases 12\nresult checks 345\nresult failures 2\n"
    assert rl.read_results(text, NAMES) == {"cases": 12, "checks": 345, "failures": 2}


def test_counts_in_either_order():
    forward = "result checks 345\nresult failures 2\nresult cases 12\n"
    backward = "result cases 12\nresult failures 2\nresult checks 345\n"
    for text in (forward, backward):
        values = rl.read_results(text, NAMES)
        assert values["failures"] == 2
        assert values["checks"] == 345


def test_other_lines_ignored():
    text = "MISS fine 0.1 LSB: word 0000001, expected 0000000\nresults follow\nresult failures 1\n"
    assert rl.read_results(text, ["failures"]) == {"failures": 1}


@pytest.mark.parametrize("text", [
    "",
    "result checks 345\nresult cases 12\n",
    "result checks 345\nresult cases 12\nresult failures\n",
    "result checks 345\nresult cases 12\nresult failures two\n",
    "result checks 345\nresult cases 12\nresult failures 1.5\n",
    "result checks 345\nresult cases 12\nresult failures -1\n",
    "result checks 345\nresult cases 12\nresult failures 0 0\n",
    "result checks 345\nresult cases 12\nresult failures 0\nresult failures 0\n",
])
def test_missing_or_garbled_fails(text):
    with pytest.raises(rl.FigureError):
        rl.read_results(text, NAMES)
