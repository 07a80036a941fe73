"""Tests of the model bench's measurements (benches/model/modelmeas.py):
known answers, worst picks in both orders, missing or garbled inputs."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import modelmeas as mm  # noqa: E402

LSB = mm.LSB_SPEC


# ---------------------------------------------------------------- reading

def test_spice_number_suffixes():
    assert mm.spice_number("10u") == pytest.approx(1e-5)
    assert mm.spice_number("1meg") == pytest.approx(1e6)
    assert mm.spice_number("1m") == pytest.approx(1e-3)
    assert mm.spice_number("2.5k") == pytest.approx(2500)
    assert mm.spice_number("1e-3") == pytest.approx(1e-3)
    assert mm.spice_number("1") == 1.0


def test_spice_number_garbled():
    with pytest.raises(mm.MeasureError):
        mm.spice_number("ten")


def test_figures_reads_its_prefix_only():
    text = "noise\nblk_c16_i = 1.5e-3\nwr_c16_i = 9\nblk_vg0 = 0.26\n"
    assert mm.figures(text, "blk") == {"c16_i": 1.5e-3, "vg0": 0.26}


def test_figures_twice_or_garbled_fails():
    with pytest.raises(mm.MeasureError):
        mm.figures("blk_a = 1\nblk_a = 2\n", "blk")
    with pytest.raises(mm.MeasureError):
        mm.figures("blk_a = 1.2.3\n", "blk")
    with pytest.raises(mm.MeasureError):
        mm.figures("blk_a = nan\n", "blk")


def test_need_missing_fails():
    with pytest.raises(mm.MeasureError):
        mm.need({"a": 1}, ["a", "b"], "deck")


def test_coil_values_of_the_bench_coil(tmp_path):
    l, r = mm.coil_values(os.path.join(ROOT, "benches", "coil.spice"))
    assert l == pytest.approx(10e-6)
    assert r == pytest.approx(1.0)
    with pytest.raises(mm.MeasureError):
        mm.coil_values(str(tmp_path / "none.spice"))
    bad = tmp_path / "coil.spice"
    bad.write_text(".subckt coil A B\nLc A m 10u\n.ends\n")
    with pytest.raises(mm.MeasureError):
        mm.coil_values(str(bad))


# ------------------------------------------------------------ parameters

def block_figures(n=200.0, r4=1.0, residual=5e-6, unit=394e-9, trim_lsb=36e-6,
                  half=0.5, lim=22e-3):
    """Figures of dac.sp and core.sp for a regulator with these values."""
    dac = {"leak": 1e-9, "ibias_nom": 10e-6, "bias_ok_trip": 4.3e-6}
    for k in range(8):
        dac[f"bit{k}"] = dac["leak"] + unit * 2 ** k
    core = {}
    for c in (16, 64):
        ivr = dac["leak"] + unit * c
        core[f"c{c}_ivr"] = ivr
        core[f"c{c}_i"] = n * ivr + residual
        core[f"c{c}_vs"] = r4 * core[f"c{c}_i"]
    for k in range(6):
        core[f"trim_i{k}"] = core["c64_i"] - trim_lsb * 2 ** k / r4
    core["trimh_i"] = core["c64_i"] - trim_lsb * (1 - half) / r4
    core["lim_i"] = lim
    return dac, core


def test_static_params_known_answer():
    dac, core = block_figures(n=199.87, r4=0.55, residual=-7e-6)
    p = mm.static_params(dac, core)
    assert p["n_ratio"] == pytest.approx(199.87, rel=1e-9)
    assert p["r4_ohm"] == pytest.approx(0.55, rel=1e-9)
    assert p["vos_v"] == pytest.approx(-7e-6 * 0.55, rel=1e-6)
    assert p["dac_w3"] == pytest.approx(8 * 394e-9, rel=1e-9)
    assert p["trim_w5"] == pytest.approx(32 * 36e-6, rel=1e-9)
    assert p["trim_half_v"] == pytest.approx(0.5 * 36e-6, rel=1e-6)
    assert p["lim_trip_a"] == 22e-3


def test_static_params_swapped_codes_fail():
    dac, core = block_figures()
    for name in ("i", "ivr", "vs"):
        core[f"c16_{name}"], core[f"c64_{name}"] = core[f"c64_{name}"], core[f"c16_{name}"]
    with pytest.raises(mm.MeasureError):
        mm.static_params(dac, core)


def test_static_params_missing_fails():
    dac, core = block_figures()
    del core["trim_i3"]
    with pytest.raises(mm.MeasureError):
        mm.static_params(dac, core)


def test_loop_params_known_answer():
    dac, core = block_figures()
    core.update({"c64_vha": 0.19 * core["c64_i"], "c64_vlb": 0.21 * core["c64_i"]})
    static = mm.static_params(dac, core)
    n_ut = 0.037
    i1, i4 = 80e-6, 320e-6
    loop = {"c1_i": i1, "c1_vg": 0.30, "c4_i": i4, "c4_vg": 0.30 + n_ut * math.log(4),
            "vg0": 0.26}
    gbw = 350e3
    fc1 = gbw * static["r4_ohm"] * i1 / n_ut
    p = mm.loop_params(static, core, loop, fc1, 40e3, 1.2, 0.12, 10e-6, 1.0)
    assert p["pass_n_ut_v"] == pytest.approx(n_ut, rel=1e-9)
    assert p["gbw_hz"] == pytest.approx(gbw, rel=1e-9)
    assert p["switch_r_ohm"] == pytest.approx(0.2, rel=1e-9)
    loop["c4_vg"] = 0.29
    with pytest.raises(mm.MeasureError):
        mm.loop_params(static, core, loop, fc1, 40e3, 1.2, 0.12, 10e-6, 1.0)


def test_nnls_keeps_nonnegative():
    a = np.array([[1.0, 0.0], [0.0, 1.0], [1.0, 1.0]])
    x = mm.nnls(a, np.array([2.0, -1.0, 1.0]))
    assert np.all(x >= 0)
    assert x[1] == 0
    assert x[0] == pytest.approx(1.5)
    assert mm.nnls(a, a @ np.array([0.5, 2.0])) == pytest.approx([0.5, 2.0])


def test_fit_noise_recovers_bands():
    f = np.logspace(0, 4.5, 91)
    true = np.array([1e-11, 1e-12, 1e-13, 1e-14, 1e-15, 5e-15, 0.0])
    s = mm.band_psd(f, true)
    fit = mm.fit_noise(f, s)
    assert mm.band_psd(f, fit) / s == pytest.approx(np.ones_like(s), rel=0.01, abs=0)
    # through a loop at 100 kHz the fit asks for 10 % more at 31.6 kHz
    fit_loop = mm.fit_noise(f, s, fc=100e3)
    assert mm.loop_psd(f, fit_loop, 100e3) / s == pytest.approx(np.ones_like(s), rel=0.03, abs=0)
    assert mm.band_psd(f, fit_loop)[-1] / s[-1] == pytest.approx(1.1, rel=0.03)
    # a factor of 2 in the PSD is a factor of 2 in the plateaus
    got = mm.fit_noise(f, 2 * s)
    assert mm.band_psd(f, got) / s == pytest.approx(2 * np.ones_like(s), rel=0.01, abs=0)
    # points below f_min are left out
    low = np.concatenate([[0.1, 0.3], f])
    got = mm.fit_noise(low, np.concatenate([[1.0, 1.0], s]))
    assert mm.band_psd(f, got) / s == pytest.approx(np.ones_like(s), rel=0.01, abs=0)
    with pytest.raises(mm.MeasureError):
        mm.fit_noise(f, -s)
    with pytest.raises(mm.MeasureError):
        mm.fit_noise(f[::-1], s)


def test_integrated_rms_white():
    f = np.linspace(1, 30e3, 301)
    s = np.full_like(f, 4e-15)
    assert mm.integrated_rms(f, s, 1, 30e3) == pytest.approx(math.sqrt(4e-15 * (30e3 - 1)))
    with pytest.raises(mm.MeasureError):
        mm.integrated_rms(f, s, 50e3, 60e3)


def test_params_round_trip(tmp_path):
    path = str(tmp_path / "p.txt")
    mm.write_params(path, {"n_ratio": 199.87, "vos_v": -3.1e-6}, ["a header"])
    assert mm.read_params(path) == {"n_ratio": 199.87, "vos_v": -3.1e-6}
    with pytest.raises(mm.MeasureError):
        mm.write_params(path, {"n_ratio": float("nan")}, [])
    (tmp_path / "bad.txt").write_text("n_ratio 1 2\n")
    with pytest.raises(mm.MeasureError):
        mm.read_params(str(tmp_path / "bad.txt"))
    with pytest.raises(mm.MeasureError):
        mm.read_params(str(tmp_path / "none.txt"))


# ------------------------------------------------------------ comparisons

def test_rel_err_both_orders_and_factor_two():
    assert mm.rel_err_pct([20.2e-3, 20.0e-3], [20.0e-3, 20.0e-3]) == pytest.approx(1.0)
    assert mm.rel_err_pct([20.0e-3, 20.2e-3], [20.0e-3, 20.0e-3]) == pytest.approx(1.0)
    assert mm.rel_err_pct([10e-3], [20e-3]) == pytest.approx(50.0)
    with pytest.raises(mm.MeasureError):
        mm.rel_err_pct([1.0], [0.0])
    with pytest.raises(mm.MeasureError):
        mm.rel_err_pct([], [])


def test_worst_lsb_both_orders_and_sign():
    assert mm.worst_lsb([1e-4, 3e-4], [1e-4, 3e-4 + 0.3 * LSB]) == pytest.approx((0.3, 1))
    assert mm.worst_lsb([3e-4 + 0.3 * LSB, 1e-4], [3e-4, 1e-4]) == pytest.approx((0.3, 0))
    # a swapped sign is two currents apart
    assert mm.worst_lsb([-1e-4], [1e-4])[0] == pytest.approx(2e-4 / LSB)
    with pytest.raises(mm.MeasureError):
        mm.worst_lsb([1.0, 2.0], [1.0])


def test_linearity_known_answers():
    i = 5e-6 + np.arange(256) * LSB
    dnl, inl = mm.linearity(i)
    assert dnl == pytest.approx(0, abs=1e-9)
    assert inl == pytest.approx(0, abs=1e-9)
    bent = i.copy()
    bent[128:] += 0.3 * LSB
    dnl, inl = mm.linearity(bent)
    assert dnl == pytest.approx(0.3, abs=0.01)
    assert inl == pytest.approx(0.15, abs=0.01)


def test_linearity_garbled_fails():
    with pytest.raises(mm.MeasureError):
        mm.linearity(np.arange(255) * LSB)
    with pytest.raises(mm.MeasureError):
        mm.linearity(-np.arange(256) * LSB)


def test_step_times_exponential():
    tau = 200e-6
    t = np.arange(0, 2.55e-3, 1e-6)
    i = np.where(t < 50e-6, 0.0, LSB * (1 - np.exp(-(t - 50e-6) / tau)))
    t05, t01 = mm.step_times(t, i, 50e-6, 2.55e-3, (0.5, 0.1))
    assert t05 == pytest.approx(tau * math.log(2), rel=0.02)
    assert t01 == pytest.approx(tau * math.log(10), rel=0.02)
    # twice the time constant is seen
    i2 = np.where(t < 50e-6, 0.0, LSB * (1 - np.exp(-(t - 50e-6) / (2 * tau))))
    assert mm.step_times(t, i2, 50e-6, 2.55e-3, (0.5,))[0] == pytest.approx(2 * t05, rel=0.02)


def test_step_times_unsettled_or_outside_fails():
    t = np.arange(0, 1e-3, 1e-6)
    ramp = t / 1e-3 * LSB * 5
    with pytest.raises(mm.MeasureError):
        mm.step_times(t, ramp, 50e-6, 1e-3, (0.5,))
    with pytest.raises(mm.MeasureError):
        mm.step_times(t, np.zeros_like(t), 2e-3, 3e-3, (0.5,))
