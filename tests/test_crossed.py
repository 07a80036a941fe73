"""Tests of scripts/crossed.py: a deck moved to a crossing keeps every other
line, and a deck it cannot move fails."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossed  # noqa: E402

DECK = """* a block deck
.param vdd=1.2 vbr=0.12 rfoot={vbr/0.02-1.37}
.temp 27
.include design/khc_hbridge.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
R1 a 0 1k
"""


def test_moves_every_corner_line():
    out = crossed.at_crossing(DECK, "ss", "bcs", 1.08, -40, 0.10).splitlines()
    assert ".param vdd=1.08 vbr=0.1 rfoot={vbr/0.02-1.37}" in out
    assert ".temp -40" in out
    assert ".lib cornerMOSlv.lib mos_ss" in out
    assert ".lib cornerRES.lib res_bcs" in out
    assert ".lib cornerCAP.lib cap_bcs" in out
    assert ".lib cornerDIO.lib dio_ss" in out
    assert "R1 a 0 1k" in out
    assert ".include design/khc_hbridge.spice" in out


def test_fast_with_slow_passives():
    out = crossed.at_crossing(DECK, "ff", "wcs", 1.32, 105, 0.14)
    assert "mos_ff" in out and "res_wcs" in out and "cap_wcs" in out
    assert "mos_tt" not in out and "res_typ" not in out
    assert ".temp 105" in out and "vdd=1.32" in out and "vbr=0.14" in out


@pytest.mark.parametrize("drop", [".temp 27", ".lib cornerMOSlv.lib mos_tt"])
def test_deck_without_a_corner_line_fails(drop):
    with pytest.raises(crossed.DeckError):
        crossed.at_crossing(DECK.replace(drop, "* gone"), "ss", "bcs", 1.08, -40, 0.1)


def test_figures_read_in_order_and_garbage_skipped():
    log = "a_v = 0.5\nnoise line\nb_ua = -2e-3\nc = text\n"
    assert crossed.figures(log) == [("a_v", 0.5), ("b_ua", -2e-3)]
