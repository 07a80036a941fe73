"""Tests of scripts/plots.py's one-LSB step plot, on synthetic data."""

import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "plots.py")

spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write_step(path, tau):
    t = np.linspace(0, 2e-3, 400)
    i = 78.43e-6 * (1 - np.exp(-t / tau))
    np.savetxt(path, np.column_stack([t, i]))


def test_lsb_step_plot(tmp_path):
    write_step(tmp_path / "lsb_step_transistors.txt", 0.3e-3)
    write_step(tmp_path / "lsb_step_model.txt", 0.25e-3)
    out = tmp_path / "lsb.png"
    plots.plot_lsb_step(str(tmp_path), str(out))
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 1000 < out.stat().st_size < 100_000


def test_lsb_step_missing_model_file_fails(tmp_path):
    write_step(tmp_path / "lsb_step_transistors.txt", 0.3e-3)
    with pytest.raises(plots.km.MeasureError, match="lsb_step_model.txt"):
        plots.plot_lsb_step(str(tmp_path), str(tmp_path / "lsb.png"))
    assert not (tmp_path / "lsb.png").exists()


def test_lsb_step_garbled_file_fails(tmp_path):
    write_step(tmp_path / "lsb_step_model.txt", 0.25e-3)
    (tmp_path / "lsb_step_transistors.txt").write_text("0 0\n1e-6 nan-ish\n")
    with pytest.raises(plots.km.MeasureError):
        plots.plot_lsb_step(str(tmp_path), str(tmp_path / "lsb.png"))
