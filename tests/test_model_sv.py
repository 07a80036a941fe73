"""Icarus tests of the real-number model's equations (model/khc_model.sv),
run through benches/model/tb_model.sv with the hand-written parameters of
tests/cases/khc_params_hand.txt: N = 200, unit 400 nA, R4 = 1 ohm,
offset +30 uV, trim unit 40 uV, half cell 20 uV, limiter 22 mA."""

import os
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HAND = os.path.join(ROOT, "tests", "cases", "khc_params_hand.txt")
UNIT = 400e-9
N = 200.0


@pytest.fixture(scope="module")
def tb(tmp_path_factory):
    out = str(tmp_path_factory.mktemp("tb") / "tb_model.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", out, "-s", "tb_model",
                    os.path.join(ROOT, "benches", "model", "tb_model.sv"),
                    os.path.join(ROOT, "model", "khc_model.sv")], check=True)
    return out


def run(tb, tmp_path, mode, *plusargs, params=HAND):
    out = str(tmp_path / f"{mode}.txt")
    res = subprocess.run(["vvp", "-n", tb, f"+khc_params={params}", f"+mode={mode}",
                          f"+out={out}", *plusargs], capture_output=True, text=True)
    ok = res.returncode == 0 and "FATAL" not in res.stdout + res.stderr
    return ok, res.stdout + res.stderr, out


def edited(tmp_path, drop=None, set_=None, add=None):
    lines = open(HAND).read().splitlines()
    out = []
    for line in lines:
        name = line.split()[0] if line.split() else ""
        if name == drop:
            continue
        if set_ and name in set_:
            line = f"{name} {set_[name]}"
        out.append(line)
    if add:
        out.append(add)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(out) + "\n")
    return str(path)


def sweep(tb, tmp_path, *plusargs, params=HAND):
    ok, log, out = run(tb, tmp_path, "sweep", "+khc_dc", *plusargs, params=params)
    assert ok, log
    data = np.loadtxt(out)
    assert np.array_equal(data[:, 0], np.arange(256))
    return data[:, 1]


def test_full_scale_is_n_times_weights_plus_residual(tb, tmp_path):
    i = sweep(tb, tmp_path, "+trim=0")
    assert i[255] == pytest.approx(N * 255 * UNIT + 30e-6, rel=1e-9)
    assert i[0] == pytest.approx(30e-6, rel=1e-9)
    assert i[1] == pytest.approx(N * UNIT + 30e-6, rel=1e-9)


def test_negative_residual_clips_at_zero(tb, tmp_path):
    # T6 = 1, M = 1: correction +40 uV, residual -10 uV
    i = sweep(tb, tmp_path, "+trim=65")
    assert i[0] == 0.0
    assert i[1] == pytest.approx(N * UNIT - 10e-6, rel=1e-9)


def test_search_finds_the_word(tb, tmp_path):
    ok, log, _ = run(tb, tmp_path, "sweep", "+khc_dc")
    assert ok, log
    assert "trim_word 65" in log


def test_limiter_caps(tb, tmp_path):
    i = sweep(tb, tmp_path, "+trim=0", params=edited(tmp_path, set_={"lim_trip_a": "10e-3"}))
    assert i[255] == pytest.approx(10e-3)
    assert i[100] == pytest.approx(N * 100 * UNIT + 30e-6, rel=1e-9)


def test_loop_settles_to_the_static_transfer_and_sign_flips(tb, tmp_path):
    ok, log, out = run(tb, tmp_path, "points", "+trim=0", "+trim2=8", "+khc_quiet")
    assert ok, log
    data = np.loadtxt(out)
    want = [N * 255 * UNIT + 30e-6, -(N * 255 * UNIT + 30e-6),
            N * UNIT + 30e-6, 4 * N * UNIT + 30e-6,
            -(N * UNIT + 30e-6), -(4 * N * UNIT + 30e-6),
            # T6 = 0, M = 8: correction -320 uV, residual +350 uV
            N * UNIT + 350e-6, 4 * N * UNIT + 350e-6]
    assert data[:, 0].tolist() == [255, -255, 1, 4, -1, -4, 1, 4]
    assert data[:, 2] == pytest.approx(want, rel=1e-4)


def test_lsb_step_grows_from_the_residual(tb, tmp_path):
    # the step from code 0 is slower from a smaller code-0 current
    times = []
    for vos in ("30e-6", "5e-6"):
        ok, log, out = run(tb, tmp_path, "lsbstep", "+trim=0", "+khc_quiet",
                           params=edited(tmp_path, set_={"vos_v": vos}))
        assert ok, log
        d = np.loadtxt(out)
        final = d[(d[:, 0] > 1.45e-3) & (d[:, 0] < 1.55e-3), 1].mean()
        start = d[0, 1]
        half = start + (final - start) / 2
        times.append(d[np.argmax(d[:, 1] > half), 0])
    assert times[1] > 1.3 * times[0]


def test_noise_is_seeded_and_sized(tb, tmp_path):
    params = edited(tmp_path, set_={f"noise_s{k}": "0" for k in range(7)} | {
        "noise_s3": "1e-13", "noise_s4": "1e-14"})
    seqs = []
    for seed in (1, 1, 2):
        ok, log, out = run(tb, tmp_path, "noise", "+trim=0", f"+khc_seed={seed}",
                           "+span_ms=10", params=params)
        assert ok, log
        seqs.append(np.loadtxt(out)[:, 1])
    assert np.array_equal(seqs[0], seqs[1])
    assert not np.array_equal(seqs[0], seqs[2])
    # bands at 1 and 10 kHz, each 2 pi f S / 4 = 1.57e-10 A^2
    assert np.std(seqs[0]) == pytest.approx(np.sqrt(2 * 1.5708e-10), rel=0.25)


@pytest.mark.parametrize("change", [
    {"drop": "trim_w3"},
    {"add": "trim_w6 1e-6"},
    {"add": "n_ratio 200"},
    {"add": "gbw_hz 350e3 extra"},
    {"set_": {"r4_ohm": "one"}},
])
def test_bad_parameter_file_is_fatal(tb, tmp_path, change):
    ok, log, _ = run(tb, tmp_path, "sweep", "+khc_dc", "+trim=0", params=edited(tmp_path, **change))
    assert not ok


def test_dc_mode_needs_only_the_static_parameters(tb, tmp_path):
    params = edited(tmp_path, drop="gbw_hz")
    ok, log, _ = run(tb, tmp_path, "sweep", "+khc_dc", "+trim=0", params=params)
    assert ok, log
    ok, log, _ = run(tb, tmp_path, "lsbstep", "+trim=0", params=params)
    assert not ok


def test_noise_does_not_follow_the_step(tb, tmp_path):
    # a band far above the step's rate: the loop must see the same PSD at
    # 100 ns and 1 us steps (a sampled band would give 1.8 times the rms)
    slow = str(tmp_path / "tb_1us.vvp")
    subprocess.run(["iverilog", "-g2012", "-Ptb_model.STEP_NS=1000", "-o", slow, "-s", "tb_model",
                    os.path.join(ROOT, "benches", "model", "tb_model.sv"),
                    os.path.join(ROOT, "model", "khc_model.sv")], check=True)
    params = edited(tmp_path, set_={f"noise_s{k}": "0" for k in range(6)} | {"noise_s6": "4e-15"})
    rms = []
    for vvp in (tb, slow):
        ok, log, out = run(vvp, tmp_path, "noise", "+trim=0", "+span_ms=10", "+every_ns=1000",
                           params=params)
        assert ok, log
        rms.append(np.std(np.loadtxt(out)[:, 1]))
    assert rms[1] == pytest.approx(rms[0], rel=0.2)
