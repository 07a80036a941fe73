"""Tests of scripts/merge_parallel.py on small netlists written here."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import merge_parallel  # noqa: E402

HEAD = ".subckt cell A B G VDD VSS\n"
TAIL = ".ends cell\n"


def devices(text):
    out = {}
    for line in text:
        t = line.split()
        if line.startswith("X") and t[5].startswith("sg13"):
            out[t[0]] = (t[1:5], dict(x.split("=") for x in t[6:]))
    return out


def merged_one(*device_lines):
    """Merge the device lines in a cell; they must become one device."""
    text, n_in, n_out = merge_parallel.merge([HEAD, *device_lines, TAIL])
    assert (n_in, n_out) == (len(device_lines), 1)
    (nets, params), = devices(text).values()
    return nets, params


def test_two_fingers_become_one_with_summed_sizes():
    lines = [HEAD,
             "X1 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0\n",
             "X2 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0\n",
             "C1 A B 3f\n", TAIL]
    text, n_in, n_out = merge_parallel.merge(lines)
    assert (n_in, n_out) == (2, 1)
    devs = devices(text)
    (nets, p), = devs.values()
    assert nets == ["A", "G", "B", "VSS"]
    assert float(p["w"]) == pytest.approx(4e-6)
    assert p["ng"] == "2"
    assert float(p["ad"]) == pytest.approx(2e-12)
    assert float(p["as"]) == pytest.approx(4e-12)
    assert p["l"] == "0.5u" and p["pre_layout"] == "0"
    assert "C1 A B 3f\n" in text


def test_finger_turned_round_gives_its_source_area_to_the_drain():
    _, p = merged_one("X1 A G B VSS sg13_lv_nmos ad=1p pd=4u as=5p ps=9u w=2u l=0.5u\n",
                      "X2 B G A VSS sg13_lv_nmos ad=1p pd=4u as=5p ps=9u w=2u l=0.5u\n")
    # X1's drain A: 1p from X1 and X2's source area 5p
    assert float(p["ad"]) == pytest.approx(6e-12)
    assert float(p["as"]) == pytest.approx(6e-12)
    assert float(p["pd"]) == pytest.approx(13e-6)


def test_different_length_gate_or_finger_width_stay_apart():
    lines = [HEAD,
             "X1 A G B VSS sg13_lv_nmos w=2u l=0.5u\n",
             "X2 A G B VSS sg13_lv_nmos w=2u l=1u\n",      # another length
             "X3 A B B VSS sg13_lv_nmos w=2u l=0.5u\n",    # another gate
             "X4 A G B VSS sg13_lv_nmos w=4u l=0.5u\n",    # wider finger
             "X5 A G B VSS sg13_lv_pmos w=2u l=0.5u\n",    # other model
             "X6 A G B VDD sg13_lv_nmos w=2u l=0.5u\n",    # other bulk
             TAIL]
    _, n_in, n_out = merge_parallel.merge(lines)
    assert (n_in, n_out) == (6, 6)


def test_finger_width_counts_ng():
    # one 2-finger device of 4 um and a 2 um finger: same finger width
    _, p = merged_one("X1 A G B VSS sg13_lv_nmos w=4u l=0.5u ng=2\n",
                      "X2 A G B VSS sg13_lv_nmos w=2u l=0.5u\n")
    assert p["ng"] == "3" and float(p["w"]) == pytest.approx(6e-6)


@pytest.mark.parametrize("bad", [
    "X1 A G B VSS sg13_lv_nmos w=2u l\n",           # parameter without value
    "X1 A G B VSS sg13_lv_nmos w=2u\n",             # no length
    "+ w=2u\n",                                     # continuation line
])
def test_garbled_lines_fail(bad):
    with pytest.raises(ValueError):
        merge_parallel.merge([HEAD, bad, TAIL])


def test_no_subckt_fails_and_cli_exits_non_zero(tmp_path):
    with pytest.raises(ValueError):
        merge_parallel.merge(["X1 A G B VSS sg13_lv_nmos w=2u l=1u\n"])
    src = tmp_path / "in.spice"
    src.write_text("X1 A G B VSS sg13_lv_nmos w=2u l=1u\n")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "merge_parallel.py"),
                          str(src), str(tmp_path / "out.spice")], capture_output=True)
    assert run.returncode == 1
    assert not (tmp_path / "out.spice").exists()


def test_missing_input_fails(tmp_path):
    run = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "merge_parallel.py"),
                          str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                         capture_output=True)
    assert run.returncode != 0
