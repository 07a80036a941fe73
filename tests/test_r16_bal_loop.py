"""Tests of the balance loop's break (benches/review/r16_bal_loop.py)."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "review"))
sys.path.insert(0, os.path.join(ROOT, "benches", "meas"))
import khcmeas as km  # noqa: E402
import r16_bal_loop as r16  # noqa: E402

NETLIST = """.subckt khc_sense FOOT VG VSD VR SSTAR VDD VSS
XMAA FOOT VG VSD VSS sg13_lv_nmos w=1u l=1u
.ends khc_sense
.subckt khc_ota INP INN OUT IB CAL BAL HALF T6 T5 T4 T3 T2 T1 T0 KGND VG0 VDD VSS
XMAB DB  VG0  CSA CSA sg13_lv_pmos w=10u l=1u
XMAA DA  OUT  CSA CSA sg13_lv_pmos w=10u l=1u
XMD OUT Y1 VSS VSS sg13_lv_nmos w=240u l=0.13u ng=24
.ends khc_ota
"""


def test_break_moves_only_xmaa_gate_in_khc_ota():
    out = r16.break_at_balance_input(NETLIST).splitlines()
    assert "XMAA DA OUTB CSA CSA sg13_lv_pmos w=10u l=1u" in out
    assert "XMD OUT Y1 VSS VSS sg13_lv_nmos w=240u l=0.13u ng=24" in out
    assert "XMAB DB  VG0  CSA CSA sg13_lv_pmos w=10u l=1u" in out
    # the source sits inside khc_ota, from OUTB to OUT, just before .ends
    k = out.index(".ends khc_ota")
    assert out[k - 1] == "Vbrk OUTB OUT dc 0 ac 1"
    # a device of the same name in another subcircuit is left alone
    assert "XMAA FOOT VG VSD VSS sg13_lv_nmos w=1u l=1u" in out
    assert sum(line.startswith("Vbrk") for line in out) == 1


def test_break_fails_without_its_device():
    with pytest.raises(km.MeasureError):
        r16.break_at_balance_input(NETLIST.replace("XMAA DA  OUT", "XMAC DA  OUT"))
    with pytest.raises(km.MeasureError):
        r16.break_at_balance_input(NETLIST.replace("XMAA DA  OUT", "XMAA DA  INP"))
    with pytest.raises(km.MeasureError):
        r16.break_at_balance_input(NETLIST.replace("khc_ota", "khc_amp"))
