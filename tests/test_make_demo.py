"""Tests of the Makefile: `make demo` and `make plots` build what they simulate."""

import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.mark.parametrize("target, script", [("demo", "scripts/demo.py"), ("plots", "scripts/plots.py")])
def test_target_plans_its_prerequisites(tmp_path, target, script):
    # an empty build folder stands for a fresh clone
    r = subprocess.run(["make", "-n", target, f"BUILD={tmp_path / 'build'}"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    plan = r.stdout
    steps = ["iverilog", "verilator", "layout/khc_core.py", "signoff extract",
             "merge_parallel.py", script]
    where = [plan.find(s) for s in steps]
    assert all(k >= 0 for k in where), dict(zip(steps, where))
    assert where == sorted(where), "the script runs before what it simulates is built"
