"""Tests of scripts/bench_times.py: run times from the run folders' files."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "bench_times.py")


def make_run(top, rel, seconds, first="run.sp", last="run.log", start=1000.0):
    folder = top / rel
    folder.mkdir(parents=True)
    (folder / first).write_text("deck\n")
    (folder / last).write_text("log\n")
    os.utime(folder / first, (start, start))
    os.utime(folder / last, (start + seconds, start + seconds))


def test_slowest_first_and_sums(tmp_path):
    top = tmp_path / "build" / "signoff" / "cfg"
    make_run(top, "spec/calib/tt/1", 120)
    make_run(top, "spec/sweep/tt", 540)
    make_run(top, "spec/calib/tt/2", 200)
    r = subprocess.run([sys.executable, SCRIPT, "cfg"], cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert "540 s  spec/sweep/tt" in lines[1]
    assert "200 s  spec/calib/tt/2" in lines[2]
    calib = [ln for ln in lines if ln.strip().startswith("calib")]
    assert calib and "2 runs" in calib[0] and calib[0].endswith("320 s")


def test_command_benches_count_from_their_command_line(tmp_path):
    top = tmp_path / "build" / "signoff" / "cfg"
    make_run(top, "spec/calib/tt", 100)
    make_run(top, "spec/model/tt", 300, "command.log.cmd", "command.log", start=2000.0)
    r = subprocess.run([sys.executable, SCRIPT, "cfg"], cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert "300 s  spec/model/tt" in lines[1]
    assert "100 s  spec/calib/tt" in lines[2]
    model = [ln for ln in lines if ln.strip().startswith("model")]
    assert model and "1 runs" in model[0] and model[0].endswith("300 s")


def test_missing_configuration_fails(tmp_path):
    r = subprocess.run([sys.executable, SCRIPT, "none"], cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode == 1 and r.stdout == ""
