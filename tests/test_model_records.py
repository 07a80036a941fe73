"""Tests of the model records' spectrum estimate and of the model bench's
reading of printed figures."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import model  # noqa: E402
import model_records as rec  # noqa: E402


def test_welch_white_noise_integrates_to_its_variance():
    rng = np.random.default_rng(1)
    x = rng.normal(0, 2e-6, 200000)
    f, s = rec.welch(x, 5e-6, 10000)
    assert np.sum(s) * (f[1] - f[0]) == pytest.approx(4e-12, rel=0.05)


def test_welch_sine_power_and_frequency():
    t = np.arange(200000) * 5e-6
    f, s = rec.welch(3e-6 * np.sin(2 * np.pi * 1000 * t), 5e-6, 10000)
    assert f[np.argmax(s)] == pytest.approx(1000, abs=f[1])
    # a factor of 2 in amplitude is a factor of 4 in power
    assert np.sum(s) * (f[1] - f[0]) == pytest.approx(3e-6 ** 2 / 2, rel=0.05)


def test_welch_short_or_garbled_record_fails():
    with pytest.raises(rec.mm.MeasureError):
        rec.welch(np.zeros(100), 5e-6, 1000)
    with pytest.raises(rec.mm.MeasureError):
        rec.welch(np.full(2000, np.nan), 5e-6, 1000)


def test_printed_reads_figures_only():
    text = "model: dac.sp at tt took 3 s\nfs_err_pct = 0.002\nn_ratio = 199.99\nnot a = figure here\n"
    assert model.printed(text) == {"fs_err_pct": 0.002, "n_ratio": 199.99}


def test_printed_garbled_number_fails():
    with pytest.raises(ValueError):
        model.printed("fs_err_pct = 0.0.2\n")


def test_mismatch_header_names_its_seed(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    h = rec.mismatch_header(17)
    assert ".option seed=17 " in h
    assert "mos_tt_mismatch" in h and "res_typ_mismatch" in h
