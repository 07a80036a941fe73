"""Tests of scripts/datasheet_table.py on the small run in tests/cases/datasheet."""

import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "datasheet_table.py")
CASE = os.path.join(ROOT, "tests", "cases", "datasheet")

spec = importlib.util.spec_from_file_location("datasheet_table", SCRIPT)
dt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dt)


@pytest.fixture
def case(tmp_path):
    """The case laid out as a project after a run: runs/NAME/ holds the two
    files that signoff leaves in build/signoff/NAME/."""
    top = tmp_path / "case"
    shutil.copytree(os.path.join(CASE, "signoff"), top / "signoff")
    shutil.copytree(os.path.join(CASE, "doc"), top / "doc")
    for name in os.listdir(os.path.join(CASE, "runs")):
        out = top / "build" / "signoff" / name
        (out / "spec").mkdir(parents=True)
        shutil.copy(os.path.join(CASE, "runs", name, "report.json"), out / "report.json")
        shutil.copy(os.path.join(CASE, "runs", name, "values.csv"), out / "spec" / "values.csv")
    return top


def run(top):
    return subprocess.run([sys.executable, SCRIPT, "--root", str(top), "--run", "the test run"],
                          capture_output=True, text=True)


def table_line(top, row):
    text = (top / "doc" / "datasheet.md").read_text()
    lines = [ln for ln in text.splitlines() if ln.startswith(f"| {row} |")]
    assert len(lines) == 1, text
    return [c.strip() for c in lines[0].strip("|").split(" | ")]


def test_known_answers(case):
    r = run(case)
    assert r.returncode == 0, r.stderr
    cells = table_line(case, "fullscale_pos")
    assert cells[2:7] == ["19.86", "20.1", "20.31", ">= 19.5", "mA"]
    assert cells[7] == "khc_core extracted (c), other blocks schematic"
    assert cells[8] == "fullscale, tt, ss_cold, ff_hot, 4 runs; met"
    cells = table_line(case, "noise_fullscale")
    assert cells[2:6] == ["9.8", "12.3", "17.2", "<= 39"]
    cells = table_line(case, "r6_ratio_ff_cold")
    assert cells[2:6] == ["-0.05021", "-", "-0.05021", "-0.4 to 0.4"]
    assert cells[7] == "khc_core extracted (rc)"
    text = (case / "doc" / "datasheet.md").read_text()
    assert text.startswith("# A datasheet for the tests\n\nText before the tables.\n")
    assert text.endswith("\nText after the tables.\n")
    assert "(tables)" not in text
    assert "the test run" in text and "0.296 mm2" in text


def test_netlists_of_each_configuration(case):
    assert run(case).returncode == 0
    assert table_line(case, "r7_node_max")[7] == "schematic"
    assert table_line(case, "model_agreement")[7] == "-"


def test_signed_values_and_tt_samples(case):
    assert run(case).returncode == 0
    cells = table_line(case, "offset_before_trim")
    # the least is negative; tt has only samples, so typ is their median
    assert cells[2:6] == ["-120.5", "3.8 (median of tt samples)", "610", "reported"]


def test_pending_row_without_figure(case):
    assert run(case).returncode == 0
    cells = table_line(case, "model_agreement")
    assert cells[2:5] == ["-", "-", "-"]
    assert cells[8] == "not run: the model bench is not built"


@pytest.mark.parametrize("values", [[(" tt", 1.0), ("ff_hot", 3.0), ("ss_cold", 2.0)],
                                    [("ss_cold", 2.0), ("ff_hot", 3.0), ("tt", 1.0)]])
def test_least_and_greatest_in_both_orders(values):
    rows = [(w.strip(), v, "mA", "schematic") for w, v in values]
    least, typical, greatest, note, corners, runs = dt.summarise(rows)
    assert (least, typical, greatest, note, runs) == (1.0, 1.0, 3.0, "", 3)
    assert corners == ["tt", "ss_cold", "ff_hot"]


def test_reversed_file_gives_the_same_table(case):
    path = case / "build" / "signoff" / "khucoilbias" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    assert run(case).returncode == 0
    assert table_line(case, "fullscale_pos")[2:5] == ["19.86", "20.1", "20.31"]
    assert table_line(case, "offset_before_trim")[2:5] == ["-120.5", "3.8 (median of tt samples)", "610"]


def unchanged_after_failure(case, r, message):
    assert r.returncode == 1
    assert message in r.stderr
    assert "(tables)" in (case / "doc" / "datasheet.md").read_text()


def test_missing_figure_fails(case):
    (case / "signoff" / "pending").write_text("# nothing pending\n")
    unchanged_after_failure(case, run(case), "model_agreement has no figure")


def test_garbled_value_fails(case):
    path = case / "build" / "signoff" / "khc_review" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("1.06", "1.0x6"))
    unchanged_after_failure(case, run(case), "not a number")


def test_short_line_fails(case):
    path = case / "build" / "signoff" / "khc_review" / "spec" / "values.csv"
    path.write_text(path.read_text() + "r7_node_max,tt,1.0\n")
    unchanged_after_failure(case, run(case), "3 fields")


def test_unit_mismatch_fails(case):
    path = case / "build" / "signoff" / "khucoilbias" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("19.86,mA", "19.86,uA"))
    unchanged_after_failure(case, run(case), "in 'uA'")


def test_missing_report_fails(case):
    (case / "build" / "signoff" / "khc_core" / "report.json").unlink()
    unchanged_after_failure(case, run(case), "missing build/signoff/khc_core/report.json")


def test_garbled_report_fails(case):
    (case / "build" / "signoff" / "khc_core" / "report.json").write_text('{"verdict": ')
    unchanged_after_failure(case, run(case), "unreadable")


def test_missing_markers_fail(case):
    doc = case / "doc" / "datasheet.md"
    doc.write_text(doc.read_text().replace("<!-- end:", "<!-- ending:"))
    r = run(case)
    assert r.returncode == 1 and "marker lines" in r.stderr
    assert "(tables)" in doc.read_text()


def test_cell_texts_and_numbers():
    # an about is cut at its first clause, not inside a formula's parentheses
    assert dt.short_about("|I(255) / (255 x 78.43 uA) - 1| at the supply, after trim; "
                          "transistors") == "\\|I(255) / (255 x 78.43 uA) - 1\\| at the supply, after trim"
    assert dt.short_about("time (from the edge) until settled. More") == "time (from the edge) until settled"
    # a whole count prints whole, other figures with four digits
    assert dt.number(33744.0) == "33744"
    assert dt.number(798.5552) == "798.6"
    assert dt.number(0.0002475) == "0.0002475"
    assert dt.number(None) == "-"
    # a row with no limit, or a stretch row, is reported, not "not run"
    assert dt.status_text(None, None, {"stretch": True, "max": 1}) == "reported"
    assert dt.status_text(None, None, {}) == "reported"
    assert dt.status_text(None, None, {"max": 1}) == "not run"
    assert dt.status_text("fail", "not met: why", {"min": 45}) == "fail, pending"
    assert dt.status_text("pass", None, {"min": 45}) == "met"
