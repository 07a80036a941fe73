"""Tests of the benches' measurements (benches/meas): signals with known
answers, tight enough to catch a factor of 2 or a swapped sign, worst-case
picks in both orders, and missing or garbled inputs, which must fail."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "meas"))
import khcmeas as km  # noqa: E402

POST = os.path.join(ROOT, "benches", "meas", "post.py")


# ------------------------------------------------------------ phase margin

def two_pole(f, a0, f1, f2):
    s = 2j * math.pi * f
    return a0 / ((1 + s / (2 * math.pi * f1)) * (1 + s / (2 * math.pi * f2)))


def exact_pm(a0, f1, f2):
    """Crossover and PM of the two-pole loop, by bisection on |T| = 1."""
    lo, hi = f1, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(two_pole(mid, a0, f1, f2)) > 1:
            lo = mid
        else:
            hi = mid
    fc = math.sqrt(lo * hi)
    return 180 - math.degrees(math.atan(fc / f1)) - math.degrees(math.atan(fc / f2)), fc


def grid():
    return np.logspace(-3, 8, 11 * 40 + 1)


def test_phase_margin_known_answer():
    f = grid()
    pm, fc = km.phase_margin(f, two_pole(f, 1e4, 10.0, 2e5))
    pm_x, fc_x = exact_pm(1e4, 10.0, 2e5)
    assert pm == pytest.approx(pm_x, abs=0.3)
    assert fc == pytest.approx(fc_x, rel=0.02)


def test_phase_margin_sees_second_pole_halved():
    f = grid()
    pm_a, _ = km.phase_margin(f, two_pole(f, 1e4, 10.0, 2e5))
    pm_b, _ = km.phase_margin(f, two_pole(f, 1e4, 10.0, 1e5))
    assert pm_a - pm_b > 5


def test_phase_margin_three_poles_below_zero_is_reported():
    f = grid()
    s = 2j * math.pi * f
    t = 1e5 / ((1 + s / (2 * math.pi)) * (1 + s / (2 * math.pi * 1e3)) ** 2)
    pm, _ = km.phase_margin(f, t)
    assert pm < 0


def test_phase_margin_rejects_positive_feedback():
    f = grid()
    with pytest.raises(km.MeasureError):
        km.phase_margin(f, -two_pole(f, 1e4, 10.0, 2e5))


def test_phase_margin_rejects_no_crossing_and_low_gain():
    f = grid()
    with pytest.raises(km.MeasureError):
        km.phase_margin(f[:100], two_pole(f[:100], 1e4, 10.0, 2e5))
    with pytest.raises(km.MeasureError):
        km.phase_margin(f, two_pole(f, 0.5, 10.0, 2e5))


def test_phase_margin_rejects_garbled():
    f = grid()
    t = two_pole(f, 1e4, 10.0, 2e5)
    t[50] = np.nan
    with pytest.raises(km.MeasureError):
        km.phase_margin(f, t)
    with pytest.raises(km.MeasureError):
        km.phase_margin(f[:-1], two_pole(f, 1e4, 10.0, 2e5))
    with pytest.raises(km.MeasureError):
        km.phase_margin(f[::-1], two_pole(f, 1e4, 10.0, 2e5)[::-1])


# ---------------------------------------------------------------- settling

def exp_step(i0, i1, tau, t0=10e-6, tend=200e-6, n=20001):
    t = np.linspace(0, tend, n)
    i = np.where(t < t0, i0, i1 - (i1 - i0) * np.exp(-(t - t0) / tau))
    return t, i


def test_settling_known_answer_both_directions():
    for i0, i1 in ((-20e-3, 20e-3), (20e-3, -20e-3)):
        t, i = exp_step(i0, i1, 5e-6)
        ts, ifin, ipk = km.settling(t, i, 10e-6, 78e-6, 10e-6, 20e-6)
        assert ts == pytest.approx(5e-6 * math.log(40e-3 / 78e-6), rel=0.01)
        assert ifin == pytest.approx(i1, abs=1e-7)
        assert ipk == pytest.approx(20e-3, rel=1e-3)


def test_settling_sees_tau_doubled():
    t, i = exp_step(-20e-3, 20e-3, 10e-6)
    ts, _, _ = km.settling(t, i, 10e-6, 78e-6, 10e-6, 20e-6)
    assert ts == pytest.approx(10e-6 * math.log(40e-3 / 78e-6), rel=0.01)


def test_settling_takes_the_last_excursion_in_either_order():
    t = np.linspace(0, 200e-6, 20001)
    for first, second in ((300e-6, 150e-6), (150e-6, 300e-6)):
        i = np.full_like(t, 20e-3)
        i[(t > 30e-6) & (t < 31e-6)] += first
        i[(t > 50e-6) & (t < 51e-6)] += second
        ts, _, ipk = km.settling(t, i, 10e-6, 78e-6, 10e-6, 20e-6)
        assert ts == pytest.approx(41e-6, abs=0.05e-6)
        assert ipk == pytest.approx(20e-3 + max(first, second), rel=1e-6)


def test_settling_peak_of_an_overshoot():
    t = np.linspace(0, 200e-6, 20001)
    i = np.where(t < 10e-6, -20e-3, 20e-3 + 7e-3 * np.exp(-(t - 10e-6) / 5e-6))
    _, _, ipk = km.settling(t, i, 10e-6, 78e-6, 10e-6, 20e-6)
    assert ipk == pytest.approx(27e-3, rel=1e-3)


def test_settling_rejects_unsettled_and_garbled():
    t, i = exp_step(-20e-3, 20e-3, 100e-6)
    with pytest.raises(km.MeasureError):
        km.settling(t, i, 10e-6, 78e-6, 10e-6, 20e-6)
    t, i = exp_step(-20e-3, 20e-3, 5e-6)
    with pytest.raises(km.MeasureError):
        km.settling(t, i[:-1], 10e-6, 78e-6, 10e-6, 20e-6)
    with pytest.raises(km.MeasureError):
        km.settling(t, i, 195e-6, 78e-6, 10e-6, 20e-6)


# --------------------------------------------------------------- code sweep

def ramp(lsb=78.8e-6, offset=2e-6):
    codes = np.arange(1, 256)
    return codes, offset + codes * lsb


def test_sweep_ideal_ramp():
    c, i = ramp()
    dnl, gerr, lsb = km.code_sweep(c, i, 78.43e-6)
    assert dnl == pytest.approx(0, abs=1e-9)
    assert lsb == pytest.approx(78.8e-6, rel=1e-9)
    assert gerr == pytest.approx(abs((2e-6 + 255 * 78.8e-6) / (255 * 78.43e-6) - 1) * 100, rel=1e-6)


def test_sweep_worst_step_in_both_orders():
    for up, down in ((100, 200), (200, 100)):
        c, i = ramp()
        i = i.copy()
        i[up - 1:] += 0.6 * 78.8e-6        # step into code `up` is 1.6 LSB
        i[down - 1:] -= 0.3 * 78.8e-6      # step into code `down` is 0.7 LSB
        dnl, _, lsb = km.code_sweep(c, i, 78.43e-6)
        exp = max(abs(1.6 * 78.8e-6 / lsb - 1), abs(0.7 * 78.8e-6 / lsb - 1))
        assert dnl == pytest.approx(exp, rel=1e-6)
        assert 0.55 < dnl < 0.65


def test_sweep_gain_factor_two_and_sign():
    c, i = ramp(lsb=2 * 78.43e-6, offset=0)
    _, gerr, _ = km.code_sweep(c, i, 78.43e-6)
    assert gerr == pytest.approx(100, rel=1e-6)
    with pytest.raises(km.MeasureError):
        km.code_sweep(c, -i, 78.43e-6)


def test_sweep_rejects_missing_code_and_garbled():
    c, i = ramp()
    with pytest.raises(km.MeasureError):
        km.code_sweep(np.delete(c, 10), np.delete(i, 10), 78.43e-6)
    bad = i.copy()
    bad[3] = np.inf
    with pytest.raises(km.MeasureError):
        km.code_sweep(c, bad, 78.43e-6)


def weight_currents(weights, base=2e-6):
    codes = np.array(km.WEIGHT_CODES)
    cur = np.array([base + sum(weights[k] for k in range(8) if (n >> k) & 1) for n in codes])
    return codes, cur


def test_weights_ideal_and_known_dnl_in_both_orders():
    lsb = 78.8e-6
    ideal = [lsb * 2 ** k for k in range(8)]
    dnl, gerr, l, sup = km.code_sweep_from_weights(*weight_currents(ideal), 78.43e-6)
    assert dnl == pytest.approx(0, abs=1e-9) and sup == pytest.approx(0, abs=1e-9)
    assert l == pytest.approx(lsb, rel=1e-9)
    # bit 7 short by 0.4 LSB and bit 5 long by 0.2 LSB, then the other way
    for d7, d5 in ((-0.4, 0.2), (0.2, -0.4)):
        w = list(ideal)
        w[7] += d7 * lsb
        w[5] += d5 * lsb
        dnl, _, l, _ = km.code_sweep_from_weights(*weight_currents(w), 78.43e-6)
        codes = np.arange(1, 256)
        built = np.array([2e-6 + sum(w[k] for k in range(8) if (n >> k) & 1) for n in codes])
        exp = np.max(np.abs(np.diff(built) / ((built[-1] - built[0]) / 254) - 1))
        assert dnl == pytest.approx(exp, rel=1e-9)
        assert dnl > 0.3


def test_weights_gain_is_that_of_measured_code_255():
    w = [2 * 78.43e-6 * 2 ** k for k in range(8)]
    _, gerr, _, _ = km.code_sweep_from_weights(*weight_currents(w, base=0), 78.43e-6)
    assert gerr == pytest.approx(100, rel=1e-6)


def test_weights_reject_broken_superposition_and_missing_code():
    lsb = 78.8e-6
    codes, cur = weight_currents([lsb * 2 ** k for k in range(8)])
    bad = cur.copy()
    bad[-1] += 0.2 * lsb
    with pytest.raises(km.MeasureError):
        km.code_sweep_from_weights(codes, bad, 78.43e-6)
    with pytest.raises(km.MeasureError):
        km.code_sweep_from_weights(codes[:-1], cur[:-1], 78.43e-6)
    with pytest.raises(km.MeasureError):
        km.code_sweep_from_weights(codes[::-1], cur[::-1], 78.43e-6)


def test_whole_codes_of_a_quarter_step_sweep():
    x = np.arange(1, 255.01, 0.25)
    data = np.column_stack([x, x * 78.8e-6])
    w = km.whole_codes(data)
    assert np.array_equal(w[:, 0], np.arange(1, 256))
    dnl, _, _ = km.code_sweep(w[:, 0], w[:, 1], 78.43e-6)
    assert dnl == pytest.approx(0, abs=1e-9)
    gap = data[np.abs(data[:, 0] - 100) > 1e-9]
    with pytest.raises(km.MeasureError):
        w = km.whole_codes(gap)
        km.code_sweep(w[:, 0], w[:, 1], 78.43e-6)


# --------------------------------------------------- windows and edges

def test_window_extremes_and_mean():
    t = np.linspace(0, 10, 1001)
    v = np.sin(t)
    lo, hi = km.window_extremes(t, v, 0, 10)
    assert lo == pytest.approx(-1, abs=1e-3) and hi == pytest.approx(1, abs=1e-3)
    assert km.window_mean(t, 3 * t, 2, 4) == pytest.approx(9, rel=1e-6)
    with pytest.raises(km.MeasureError):
        km.window_extremes(t, v, 20, 30)


def test_crossings_and_clock_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 1.2, 1.2, 0.0])
    assert km.first_crossing(t, v, 0.6, rising=True) == pytest.approx(1.5)
    assert km.first_crossing(t, v, 0.6, rising=False) == pytest.approx(3.5)
    with pytest.raises(km.MeasureError):
        km.first_crossing(t, v, 0.6, t_from=3.6, rising=True)
    # RST_N rises at 5 us, DONE 1 ns after the edge at 38.5 us: 34 edges
    assert km.clock_edges_between(5e-6, 38.501e-6, 0.5e-6, 1e-6) == 34
    assert km.clock_edges_between(5e-6, 38.499e-6, 0.5e-6, 1e-6) == 33


def test_read_columns_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(km.MeasureError):
        km.read_columns(str(tmp_path / "none.txt"), 2)
    p = tmp_path / "bad.txt"
    p.write_text("0 1\n1 2\n2 x\n")
    with pytest.raises(km.MeasureError):
        km.read_columns(str(p), 2)
    p.write_text("0 1\n1 2 3\n")
    with pytest.raises(km.MeasureError):
        km.read_columns(str(p), 2)


# ------------------------------------------------------------------ post.py

def run_post(bench, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2")
    return subprocess.run([sys.executable, POST, bench], env=env,
                           capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        out[name.strip()] = float(value)
    return out


def test_post_loop_end_to_end(tmp_path):
    f = grid()
    for code, f2 in (("code1", 2e5), ("code255", 1e5)):
        t = two_pole(f, 1e4, 10.0, f2)
        np.savetxt(tmp_path / f"loop_{code}.txt", np.column_stack([f, t.real, t.imag]))
    r = run_post("loop", tmp_path)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["pm_code1_deg"] == pytest.approx(exact_pm(1e4, 10.0, 2e5)[0], abs=0.3)
    assert fig["pm_code255_deg"] == pytest.approx(exact_pm(1e4, 10.0, 1e5)[0], abs=0.3)


def test_phase_margin_wrapped_ignores_a_full_turn_above_the_crossover():
    f = grid()
    base = two_pole(f, 1e4, 10.0, 1e5)
    pm0, fc0 = exact_pm(1e4, 10.0, 1e5)
    # a full turn of phase between 1 and 10 kHz, where |T| is about 60 dB
    turn = np.exp(2j * math.pi * np.clip(np.log10(f / 1e3), 0, 1))
    for sign in (1, -1):
        t = base * turn ** sign
        pm, fc = km.phase_margin_wrapped(f, t)
        assert pm == pytest.approx(pm0, abs=0.3)
        assert fc == pytest.approx(fc0, rel=0.01)
        # the plain margin carries the turn
        assert km.phase_margin(f, t)[0] == pytest.approx(pm0 + 360 * sign, abs=0.3)
    # a delay's lag at the crossover (63 deg at 79 kHz) takes the margin below 0
    t = two_pole(f, 1e4, 10.0, 1e5) * np.exp(-1j * f / 7.1e4)
    pm, _ = km.phase_margin_wrapped(f, t)
    assert pm == pytest.approx(pm0 - math.degrees(fc0 / 7.1e4), abs=0.3)
    assert pm < 0


def test_phase_margin_wrapped_fails_like_the_plain_one():
    f = grid()
    with pytest.raises(km.MeasureError):
        km.phase_margin_wrapped(f, two_pole(f, 0.5, 10.0, 1e5))
    with pytest.raises(km.MeasureError):
        km.phase_margin_wrapped(f[:-1], two_pole(f, 1e4, 10.0, 1e5))


def second_order_step(t, t0, height, zeta, f0):
    """Unit-gain second-order step response (underdamped) from t0."""
    w0 = 2 * math.pi * f0
    wd = w0 * math.sqrt(1 - zeta ** 2)
    x = np.clip(t - t0, 0, None)
    y = 1 - np.exp(-zeta * w0 * x) * (np.cos(wd * x) + zeta * w0 / wd * np.sin(wd * x))
    return height * y


def test_step_response_overshoot_and_settling():
    t = np.linspace(0, 4e-6, 40001)
    for zeta, height in ((0.2, 5e-3), (0.5, -5e-3)):
        v = 0.26 + second_order_step(t, 1e-6, height, zeta, 10e6)
        over, ts, step = km.step_response(t, v, 1e-6, 3e-6, pre=0.2e-6, window=0.3e-6, band=0.02)
        assert over == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=0.5)
        assert step == pytest.approx(height, rel=1e-3)
        # the envelope's 2 % time, within one ringing half-period
        envelope = -math.log(0.02 * math.sqrt(1 - zeta ** 2)) / (zeta * 2 * math.pi * 10e6)
        assert ts == pytest.approx(envelope, abs=0.06e-6)
    # a slower loop settles later: the later of two is not mixed up
    slow = 0.26 + second_order_step(t, 1e-6, 5e-3, 0.2, 2e6)
    _, ts_slow, _ = km.step_response(t, slow, 1e-6, 3e-6, pre=0.2e-6, window=0.3e-6, band=0.02)
    assert ts_slow > 4 * ts


def test_step_response_fails_without_a_settled_step():
    t = np.linspace(0, 4e-6, 40001)
    flat = np.full_like(t, 0.26)
    with pytest.raises(km.MeasureError):
        km.step_response(t, flat, 1e-6, 3e-6, pre=0.2e-6, window=0.3e-6, band=0.02)
    ringing = 0.26 + 5e-3 * (t > 1e-6) * (1 + 0.5 * np.sin(2 * math.pi * 5e6 * t))
    with pytest.raises(km.MeasureError):
        km.step_response(t, ringing, 1e-6, 3e-6, pre=0.2e-6, window=0.3e-6, band=0.02)
    with pytest.raises(km.MeasureError):
        km.step_response(t[:100], flat[:100], 1e-6, 3e-6, pre=0.2e-6, window=0.3e-6, band=0.02)


def test_post_fails_without_data_and_prints_no_figure(tmp_path):
    for bench in ("loop", "settle", "sweep", "calib", "calib_ring", "r7"):
        r = run_post(bench, tmp_path)
        assert r.returncode == 1
        assert " = " not in r.stdout


def write_calib(folder, i0, i4, done_at=38.502e-6, sat=0.0, t_end=50e-6, ring=None):
    t = np.linspace(0, t_end, int(round(t_end / 1e-8)) + 1)
    rst = np.where(t >= 5e-6, 1.2, 0.0)
    done = np.where(t >= done_at, 1.2, 0.0)
    coil = np.zeros_like(t) if ring is None else ring(t - done_at)
    np.savetxt(folder / "calib.txt", np.column_stack(
        [t, coil, done, rst, np.where(t >= done_at, sat, 0.0)]))
    np.savetxt(folder / "calib_dc.txt", np.array([[0, i0], [4, i4]]))


def test_post_calib_end_to_end(tmp_path):
    # the code-4 error (50 uA) is the larger: i0_ua takes it
    write_calib(tmp_path, 30e-6, 4 * 78.43e-6 - 50e-6)
    fig = figures(run_post("calib", tmp_path).stdout)
    assert fig["cal_cycles"] == 34
    assert fig["i_code0_ua"] == pytest.approx(30, rel=1e-6)
    assert fig["i0_ua"] == pytest.approx(50, rel=1e-4)
    # a negative residual: nothing at code 0, code 4 low by 60 uA
    write_calib(tmp_path, 0.0, 4 * 78.43e-6 - 60e-6)
    fig = figures(run_post("calib", tmp_path).stdout)
    assert fig["i0_ua"] == pytest.approx(60, rel=1e-4)
    # the code-0 current (70 uA) is the larger, code 4 high by 20 uA
    write_calib(tmp_path, 70e-6, 4 * 78.43e-6 + 20e-6)
    fig = figures(run_post("calib", tmp_path).stdout)
    assert fig["i0_ua"] == pytest.approx(70, rel=1e-4)


def test_post_calib_trimsat_after_done(tmp_path):
    # TRIMSAT rises with DONE and is read just after it
    write_calib(tmp_path, 30e-6, 300e-6, done_at=36.502e-6, sat=1.2, t_end=43.6e-6)
    fig = figures(run_post("calib", tmp_path).stdout)
    assert fig["cal_cycles"] == 32
    assert fig["trimsat_v"] == pytest.approx(1.2)


def test_post_calib_without_done_fails_the_row(tmp_path):
    # no DONE by the end at 45 us: edges at 5.5 ... 44.5 us, plus one
    write_calib(tmp_path, 30e-6, 300e-6, done_at=1.0, t_end=45e-6)
    fig = figures(run_post("calib", tmp_path).stdout)
    assert fig["cal_cycles"] == 41


def test_post_calib_ringing_from_5_to_7_us_after_done(tmp_path):
    # 40 uA of ringing up to 5 us after DONE, 3 uA after it, on 20 uA: only
    # the 6 uA peak-to-peak of the window counts
    def ring(dt):
        amp = np.where(dt < 5e-6, 40e-6, 3e-6) * (dt > 0)
        return 20e-6 + amp * np.sin(2 * np.pi * 3.7e6 * dt)
    write_calib(tmp_path, 30e-6, 300e-6, ring=ring)
    fig = figures(run_post("calib_ring", tmp_path).stdout)
    assert fig["ring_pp_ua"] == pytest.approx(6.0, rel=0.02)
    assert fig["cal_cycles"] == 34
    # a step of 30 uA at 6 us after DONE shows in full, one at 4 us not at all
    for at, pp in ((6e-6, 30.0), (4e-6, 0.0)):
        write_calib(tmp_path, 30e-6, 300e-6, ring=lambda dt: np.where(dt > at, 30e-6, 0.0))
        fig = figures(run_post("calib_ring", tmp_path).stdout)
        assert fig["ring_pp_ua"] == pytest.approx(pp, abs=1e-6)
    # the short deck reads no ringing
    fig = figures(run_post("calib", tmp_path).stdout)
    assert "ring_pp_ua" not in fig


def test_post_calib_fails_when_the_transient_ends_early(tmp_path):
    # DONE at 38.5 us: the ring read needs 45.5 us, the short deck 39.1 us
    write_calib(tmp_path, 30e-6, 300e-6, done_at=38.502e-6, t_end=44e-6)
    r = run_post("calib_ring", tmp_path)
    assert r.returncode == 1 and " = " not in r.stdout
    r = run_post("calib", tmp_path)
    assert r.returncode == 0, r.stderr
    write_calib(tmp_path, 30e-6, 300e-6, done_at=38.502e-6, t_end=38.9e-6)
    r = run_post("calib", tmp_path)
    assert r.returncode == 1 and " = " not in r.stdout


def test_post_calib_rejects_swapped_dc_rows(tmp_path):
    write_calib(tmp_path, 30e-6, 300e-6)
    np.savetxt(tmp_path / "calib_dc.txt", np.array([[4, 300e-6], [0, 30e-6]]))
    r = run_post("calib", tmp_path)
    assert r.returncode == 1 and " = " not in r.stdout


def test_post_r7_end_to_end(tmp_path):
    t = np.linspace(0, 245e-6, 24501)
    coila = np.where((t > 12e-6) & (t < 13e-6), -0.45, 0.1)
    coilb = np.where((t > 220e-6) & (t < 221e-6), 1.3, 0.1)
    foot = np.where((t > 145e-6) & (t < 146e-6), 0.9, 0.05)
    iw = np.where((t > 80e-6) & (t < 81e-6), -0.03e-3, 0.01e-3)
    np.savetxt(tmp_path / "r7.txt", np.column_stack([t, coila, coilb, foot, iw]))
    r = run_post("r7", tmp_path)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["r7_event_a_min_v"] == pytest.approx(-0.45)
    assert fig["r7_event_c_max_v"] == pytest.approx(0.9)
    assert fig["r7_event_d_max_v"] == pytest.approx(1.3)
    assert fig["r7_min_v"] == pytest.approx(-0.45)
    assert fig["r7_max_v"] == pytest.approx(1.3)
    # a negative peak counts by its magnitude
    assert fig["r8_cal_exit_peak_ma"] == pytest.approx(0.03)


def write_sweep(folder, cur, step=0.5, vg255=0.64):
    """A sweep from code 255 down to 0 as the deck writes it: whole codes
    carry `cur`, points in between a value halfway."""
    x = np.arange(255, -step / 2, -step)
    c = np.interp(x, np.arange(256), cur)
    vg = np.full_like(x, 0.3)
    vg[0] = vg255
    np.savetxt(folder / "sweep.txt", np.column_stack([x, c, vg]))


def test_post_sweep_end_to_end(tmp_path):
    lsb = 78.8e-6
    cur = np.arange(256) * lsb
    cur[0] = 5e-6
    write_sweep(tmp_path, cur)
    r = run_post("sweep", tmp_path)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["dnl_max_lsb"] == pytest.approx(0, abs=1e-6)
    assert fig["i_code0_ua"] == pytest.approx(5, rel=1e-6)
    assert fig["lsb_ua"] == pytest.approx(78.8, rel=1e-6)
    assert fig["gain_err_pct"] == pytest.approx(abs(78.8 / 78.43 - 1) * 100, rel=1e-4)
    assert fig["vg_code255_v"] == pytest.approx(0.64)
    assert fig["weights_dnl_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("big,small", [((100, 0.3), (200, 0.1)), ((200, 0.3), (100, 0.1))])
def test_post_sweep_worst_step_in_both_orders(tmp_path, big, small):
    # a short step of 0.3 LSB and one of 0.1 LSB; the larger counts wherever it is
    lsb = 78.8e-6
    steps = np.full(255, lsb)
    steps[big[0] - 1] -= big[1] * lsb
    steps[small[0] - 1] -= small[1] * lsb
    cur = np.concatenate([[0.0], np.cumsum(steps)])
    write_sweep(tmp_path, cur)
    fig = figures(run_post("sweep", tmp_path).stdout)
    mean = (cur[255] - cur[1]) / 254
    assert fig["dnl_max_lsb"] == pytest.approx(abs((1 - big[1]) * lsb / mean - 1), rel=1e-5)
    assert fig["dnl_max_lsb"] > 0.29


def test_post_sweep_rejects_a_sweep_that_stops_short_of_code_0(tmp_path):
    cur = np.arange(256) * 78.8e-6
    write_sweep(tmp_path, cur)
    data = np.loadtxt(tmp_path / "sweep.txt")
    np.savetxt(tmp_path / "sweep.txt", data[data[:, 0] > 0.75])
    r = run_post("sweep", tmp_path)
    assert r.returncode == 1 and " = " not in r.stdout
