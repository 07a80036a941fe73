"""Tests of scripts/device_area.py on tests/cases/device_area.spice."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "device_area.py")
CASE = os.path.join(ROOT, "tests", "cases", "device_area.spice")

NMOS = (0.13 + 0.48 + 0.48) * (2 + 0.6)     # one 2/0.13 um finger
CMIM = 10 * 10                               # 9 x 9 um plate and its margin
PMOS = (4 * (1 + 0.48) + 0.48) * (2 + 0.6)   # 8/1 um in four fingers
DIODE = 10 * 10
INV = 1.44 * 3.78


def area(*args):
    r = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)
    return r


def test_known_footprint():
    r = area("top", CASE)
    assert r.returncode == 0, r.stderr
    expect = 2 * (NMOS + CMIM) + PMOS + DIODE + INV
    assert r.stdout == f"top = {expect:.0f} um2\n"


def test_scale_leaves_the_clamp_alone():
    r = area("--scale", "3", "top", CASE)
    assert r.returncode == 0, r.stderr
    expect = 3 * (2 * (NMOS + CMIM) + PMOS + INV) + DIODE
    assert r.stdout == f"top = {expect:.0f} um2\n"


def test_missing_cell_fails():
    r = area("nothere", CASE)
    assert r.returncode == 1 and "no subcircuit nothere" in r.stderr


def test_garbled_length_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt t A\nXN A A A A sg13_lv_nmos w=2x l=0.13u\n.ends t\n")
    r = area("t", str(bad))
    assert r.returncode == 1 and "not a length" in r.stderr


def test_missing_file_fails(tmp_path):
    r = area("top", str(tmp_path / "none.spice"))
    assert r.returncode == 1
