"""khcmeas -- the measurements of khucoilbias's benches.

Each bench deck writes its raw waveforms with ngspice's `wrdata` into the run
folder; `post.py` reads them and prints the figures as `name = number`.
Every function here raises MeasureError when its input is missing, garbled
or cannot give an answer, so that a failed measurement never prints a value.
"""

import math
import os

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot give an answer."""


# ---------------------------------------------------------------- reading

def read_columns(path, ncols):
    """Read an ngspice wrdata file of `ncols` numeric columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    rows = []
    with open(path) as fh:
        for lineno, line in enumerate(fh, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != ncols:
                raise MeasureError(
                    f"{path}:{lineno}: {len(fields)} columns, expected {ncols}")
            try:
                rows.append([float(f) for f in fields])
            except ValueError:
                raise MeasureError(f"{path}:{lineno}: not a number: {line.strip()}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return data


# ------------------------------------------------------------ phase margin

def phase_margin(freq, loop_gain):
    """Phase margin and crossover of a loop gain T(f) (complex array).

    T is the return ratio with the sign that makes it positive for negative
    feedback. The loop must be negative feedback with |T| > 1 at the lowest
    frequency. The crossover is where |T| first falls through 1 (linear in
    dB against log f between points); the phase is unwrapped from the lowest
    frequency and PM = 180 deg + phase(fc).
    """
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != t.shape or len(freq) < 3:
        raise MeasureError("loop gain: frequency and gain arrays do not match")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(t))):
        raise MeasureError("loop gain: values that are not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("loop gain: frequencies not positive and increasing")
    if t[0].real <= 0:
        raise MeasureError("loop gain: not negative feedback at the lowest frequency")
    mag_db = 20 * np.log10(np.abs(t))
    if mag_db[0] <= 0:
        raise MeasureError("loop gain: |T| <= 1 at the lowest frequency")
    phase = np.unwrap(np.angle(t)) * 180 / math.pi
    below = np.nonzero(mag_db <= 0)[0]
    if len(below) == 0:
        raise MeasureError("loop gain: |T| never falls to 1")
    k = below[0]
    lf0, lf1 = math.log10(freq[k - 1]), math.log10(freq[k])
    m0, m1 = mag_db[k - 1], mag_db[k]
    x = m0 / (m0 - m1)                      # fraction of the interval
    fc = 10 ** (lf0 + x * (lf1 - lf0))
    ph = phase[k - 1] + x * (phase[k] - phase[k - 1])
    return 180.0 + ph, fc


def phase_margin_wrapped(freq, loop_gain):
    """Phase margin at the first crossover, with the phase taken modulo 360.

    For a loop whose phase turns by a full turn where |T| is far above 1
    (a pole-zero doublet), unwrapping from the lowest frequency carries
    that turn to the crossover; only the angle of T at the crossover
    matters there, so the margin is 180 deg + that angle, wrapped into
    (-180, 180]. Returns (pm_deg, fc_hz).
    """
    pm, fc = phase_margin(freq, loop_gain)
    wrapped = (pm + 180.0) % 360.0 - 180.0
    if wrapped == -180.0:
        wrapped = 180.0
    return wrapped, fc


# ---------------------------------------------------------------- settling

def settling(time, current, t0, band, window, spread_max):
    """Settling of a step that starts at t0.

    The final value is the mean over the last `window` seconds, which must
    lie within `spread_max` peak to peak (else the run has not settled).
    Returns (t_settle, i_final, i_peak): t_settle is the time from t0 until
    the current last leaves final +- band (interpolated; 0 if it never
    does), i_peak the largest |current| after t0.
    """
    t = np.asarray(time, dtype=float)
    i = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or len(t) < 3:
        raise MeasureError("settling: time and current arrays do not match")
    if np.any(np.diff(t) < 0):
        raise MeasureError("settling: time not increasing")
    if not (t[0] <= t0 < t[-1] - window):
        raise MeasureError("settling: the step or the final window lies outside the run")
    fin = t >= t[-1] - window
    if np.count_nonzero(fin) < 2:
        raise MeasureError("settling: too few points in the final window")
    i_final = window_mean(t, i, t[-1] - window, t[-1])
    spread = float(np.max(i[fin]) - np.min(i[fin]))
    if spread > spread_max:
        raise MeasureError(f"settling: not settled, {spread:.3g} A peak to peak at the end")
    after = t >= t0
    ta, ia = t[after], i[after]
    outside = np.abs(ia - i_final) > band
    i_peak = float(np.max(np.abs(ia)))
    if not np.any(outside):
        return 0.0, i_final, i_peak
    k = np.nonzero(outside)[0][-1]          # last sample outside the band
    if k == len(ta) - 1:
        raise MeasureError("settling: outside the band at the end of the run")
    e0 = abs(ia[k] - i_final) - band
    e1 = abs(ia[k + 1] - i_final) - band
    x = e0 / (e0 - e1) if e0 != e1 else 0.0
    t_last = ta[k] + x * (ta[k + 1] - ta[k])
    return float(t_last - t0), i_final, i_peak


def step_response(time, values, t_step, t_end, pre, window, band):
    """Overshoot and settling of a step that starts at t_step.

    The start level is the mean over `pre` seconds before t_step, the final
    level the mean over the last `window` seconds before t_end. The
    overshoot is how far the response goes past the final level in the
    step's own direction, in per cent of the step; the settling time runs
    from t_step until the response last leaves final +- band x |step|.
    Returns (overshoot_pct, t_settle, step).
    """
    t = np.asarray(time, dtype=float)
    v = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise MeasureError("step: time and values do not match")
    if np.any(np.diff(t) < 0):
        raise MeasureError("step: time not increasing")
    if not (t[0] <= t_step - pre and t_step < t_end - window and t_end <= t[-1]):
        raise MeasureError("step: the step or its windows lie outside the run")
    v0 = window_mean(t, v, t_step - pre, t_step)
    vf = window_mean(t, v, t_end - window, t_end)
    step = vf - v0
    spread = float(np.ptp(_window("step", t, v, t_step - pre, t_step)[1]))
    if abs(step) <= 10 * spread or step == 0:
        raise MeasureError("step: no step above the level's own spread")
    sel = (t >= t_step) & (t <= t_end)
    ts, vs = t[sel], v[sel]
    over = float(max(0.0, np.max((vs - vf) * np.sign(step))) / abs(step) * 100)
    outside = np.abs(vs - vf) > band * abs(step)
    if not np.any(outside):
        return over, 0.0, float(step)
    k = np.nonzero(outside)[0][-1]
    if k == len(ts) - 1 or ts[k + 1] > t_end - window:
        raise MeasureError("step: not settled within the band before the final window")
    return over, float(ts[k + 1] - t_step), float(step)


# --------------------------------------------------------------- code sweep

def whole_codes(data):
    """The rows of a sweep (code, current) whose code is a whole number."""
    data = np.asarray(data, dtype=float)
    keep = np.abs(data[:, 0] - np.round(data[:, 0])) < 1e-6
    if not np.any(keep):
        raise MeasureError("sweep: no whole codes")
    out = data[keep].copy()
    out[:, 0] = np.round(out[:, 0])
    return out


def code_sweep(codes, currents, lsb_ideal):
    """DNL and gain of a sweep over codes 1..255.

    Returns (dnl_max_lsb, gain_err_pct, lsb): the LSB is the mean step
    (I(255) - I(1))/254; the DNL of step k (k = 2..255) is
    (I(k) - I(k-1))/LSB - 1, and dnl_max_lsb the largest |DNL|;
    gain_err_pct = |I(255)/(255 x lsb_ideal) - 1| x 100.
    """
    c = np.asarray(codes, dtype=float)
    i = np.asarray(currents, dtype=float)
    if c.shape != i.shape or c.ndim != 1:
        raise MeasureError("sweep: codes and currents do not match")
    if not np.array_equal(c, np.arange(1, 256)):
        raise MeasureError("sweep: codes are not exactly 1..255 in order")
    if not np.all(np.isfinite(i)):
        raise MeasureError("sweep: currents that are not finite")
    lsb = (i[-1] - i[0]) / 254
    if lsb <= 0:
        raise MeasureError("sweep: the current does not rise with the code")
    dnl = np.diff(i) / lsb - 1
    gain_err = abs(i[-1] / (255 * lsb_ideal) - 1) * 100
    return float(np.max(np.abs(dnl))), float(gain_err), float(lsb)


WEIGHT_CODES = (1, 2, 3, 4, 8, 16, 32, 64, 128, 255)


def codes_from_weights(currents):
    """Currents of codes 1..255 built from those at WEIGHT_CODES (in order)."""
    cur = dict(zip(WEIGHT_CODES, np.asarray(currents, dtype=float)))
    w = np.zeros(8)
    w[0] = cur[3] - cur[2]
    base = cur[1] - w[0]
    for k in range(1, 8):
        w[k] = cur[1 << k] - base
    return np.array([base + sum(w[k] for k in range(8) if (n >> k) & 1)
                     for n in range(1, 256)])


def code_sweep_from_weights(codes, currents, lsb_ideal, max_superposition_lsb=0.1):
    """DNL and gain from the currents at codes 1, 2, 3, 4, 8, ..., 128, 255.

    Bit 0's weight is I(3) - I(2); the current with no bit set is
    I(1) - w0; bit k's weight (k >= 1) is I(2^k) minus that. Every code is
    built by superposition, which must reproduce the measured I(255) within
    max_superposition_lsb (0.1 LSB: a fifth of the DNL limit, about what a
    step's estimate can be off by); then code_sweep() judges the built codes,
    and the gain error is that of the measured I(255).
    Returns (dnl_max_lsb, gain_err_pct, lsb, superposition_err_lsb).
    """
    c = np.asarray(codes, dtype=float)
    i = np.asarray(currents, dtype=float)
    if c.shape != i.shape or c.ndim != 1:
        raise MeasureError("weights: codes and currents do not match")
    if not np.array_equal(c, np.array(WEIGHT_CODES, dtype=float)):
        raise MeasureError(f"weights: codes are not {WEIGHT_CODES} in order")
    if not np.all(np.isfinite(i)):
        raise MeasureError("weights: currents that are not finite")
    cur = dict(zip(WEIGHT_CODES, i))
    built = codes_from_weights(i)
    lsb = (built[-1] - built[0]) / 254
    if lsb <= 0:
        raise MeasureError("weights: the current does not rise with the code")
    sup = (cur[255] - built[-1]) / lsb
    if abs(sup) > max_superposition_lsb:
        raise MeasureError(f"weights: superposition misses I(255) by {sup:.3g} LSB")
    dnl, _, lsb = code_sweep(np.arange(1, 256), built, lsb_ideal)
    gain_err = abs(cur[255] / (255 * lsb_ideal) - 1) * 100
    return dnl, float(gain_err), lsb, float(sup)


# --------------------------------------------------------------- windows

def _window(what, time, values, t_from, t_to):
    """The samples of values over [t_from, t_to] (at least two) and their times."""
    t = np.asarray(time, dtype=float)
    v = np.asarray(values, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError(f"{what}: time and values do not match")
    sel = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(sel) < 2:
        raise MeasureError(f"{what}: no data in {t_from:g}..{t_to:g} s")
    return t[sel], v[sel]


def window_mean(time, values, t_from, t_to):
    """Time-weighted mean (trapezoids) of values over [t_from, t_to]."""
    ts, vs = _window("mean", time, values, t_from, t_to)
    span = ts[-1] - ts[0]
    if span <= 0:
        raise MeasureError("mean: window of zero length")
    return float(np.sum((vs[1:] + vs[:-1]) * np.diff(ts)) / 2 / span)


def window_extremes(time, values, t_from, t_to):
    """Lowest and highest value over [t_from, t_to]."""
    _, vs = _window("extremes", time, values, t_from, t_to)
    return float(np.min(vs)), float(np.max(vs))


# ------------------------------------------------------------ digital edges

def first_crossing(time, values, level, t_from=0.0, rising=True):
    """Time of the first crossing of `level` after t_from (interpolated)."""
    t = np.asarray(time, dtype=float)
    v = np.asarray(values, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("crossing: time and values do not match")
    for k in range(1, len(t)):
        if t[k] < t_from:
            continue
        a, b = v[k - 1] - level, v[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            x = a / (a - b)
            return float(t[k - 1] + x * (t[k] - t[k - 1]))
    raise MeasureError(f"crossing: no {'rising' if rising else 'falling'} crossing of {level:g} after {t_from:g} s")


def clock_edges_between(t_start, t_end, first_edge, period):
    """Rising clock edges at first_edge + k*period in (t_start, t_end]."""
    if not (period > 0 and t_end >= t_start):
        raise MeasureError("clock edges: bad interval or period")
    return int(math.floor((t_end - first_edge) / period)
               - math.floor((t_start - first_edge) / period))
