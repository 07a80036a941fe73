"""modelmeas -- the measurements of the model bench."""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "meas"))
import khcmeas as km  # noqa: E402
from khcmeas import MeasureError  # noqa: E402,F401

LSB_SPEC = 78.43e-6              # specification's coil-current step, A
NOISE_CORNERS = [10.0 ** k for k in range(7)]    # khc_model's bands, Hz

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


# ---------------------------------------------------------------- reading

def spice_number(text):
    """A SPICE number with its scale suffix (10u, 1meg, 2.5k, 1e-3)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-zA-Z]*",
                     text.strip().lower())
    if not m:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def figures(text, prefix):
    """The figures `prefix_NAME = number` that a deck echoed, by NAME.

    A name given twice, or a value that is not a finite number, is an error.
    """
    out = {}
    for line in text.splitlines():
        m = re.match(rf"^\s*{re.escape(prefix)}_(\w+)\s*=\s*(\S+)\s*$", line)
        if not m:
            continue
        name, raw = m.groups()
        try:
            v = float(raw)
        except ValueError:
            raise MeasureError(f"{prefix}_{name}: not a number: {raw}")
        if not math.isfinite(v):
            raise MeasureError(f"{prefix}_{name}: not finite")
        if name in out:
            raise MeasureError(f"{prefix}_{name} given twice")
        out[name] = v
    return out


def need(fig, names, what):
    """The values of `names` in fig; any missing one is an error."""
    missing = [n for n in names if n not in fig]
    if missing:
        raise MeasureError(f"{what}: no figure {', '.join(missing)}")
    return [fig[n] for n in names]


def coil_values(path):
    """L (H) and R (ohm) of the coil subcircuit in benches/coil.spice."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing coil model {path}")
    found = {}
    with open(path) as fh:
        for line in fh:
            f = line.split()
            if len(f) >= 4 and f[0].lower() in ("lc", "rc"):
                found[f[0].lower()] = spice_number(f[3])
    if set(found) != {"lc", "rc"}:
        raise MeasureError(f"{path}: no Lc and Rc")
    return found["lc"], found["rc"]


# ------------------------------------------------------------ parameters

def static_params(dac, core):
    """The model's static parameters from the DAC and core block runs.

    N is the change of the coil current over the change of the DAC's
    current between codes 16 and 64, which cancels the residual; R4 the
    change of the sense voltage over that of the coil current; the residual
    the code-16 current left over N times the DAC's, as a voltage on R4.
    Each trim bit is the fall of the code-64 current with T6 = 1 and the
    bit alone, as a voltage on R4; the half cell is read on T0.
    """
    leak, ibias_nom, bias_ok_trip = need(dac, ["leak", "ibias_nom", "bias_ok_trip"], "dac")
    bits = need(dac, [f"bit{k}" for k in range(8)], "dac")
    i16, ivr16, vs16, i64, ivr64, vs64 = need(
        core, ["c16_i", "c16_ivr", "c16_vs", "c64_i", "c64_ivr", "c64_vs"], "core")
    if not ivr64 > ivr16 > 0 or not i64 > i16:
        raise MeasureError("core: codes 16 and 64 do not rise")
    n_ratio = (i64 - i16) / (ivr64 - ivr16)
    r4 = (vs64 - vs16) / (i64 - i16)
    if not (50 < n_ratio < 1000 and 0.1 < r4 < 10):
        raise MeasureError(f"core: N {n_ratio:.4g} or R4 {r4:.4g} ohm out of any sense")
    residual = i16 - n_ratio * ivr16
    trims = need(core, [f"trim_i{k}" for k in range(6)], "core")
    trim_w = [(i64 - t) * r4 for t in trims]
    (i_half,) = need(core, ["trimh_i"], "core")
    trim_half = trim_w[0] - (i64 - i_half) * r4
    (lim,) = need(core, ["lim_i"], "core")
    p = {"n_ratio": n_ratio, "r4_ohm": r4, "ibias_nom": ibias_nom,
         "bias_ok_trip": bias_ok_trip}
    for k in range(8):
        p[f"dac_w{k}"] = bits[k] - leak
    p["dac_leak"] = leak
    p["vos_v"] = residual * r4
    for k in range(6):
        p[f"trim_w{k}"] = trim_w[k]
    p["trim_half_v"] = trim_half
    p["lim_trip_a"] = lim
    return p


def crossover(path):
    """Crossover (Hz) of a loop gain written by wrdata (f, re, im)."""
    data = km.read_columns(path, 3)
    _, fc = km.phase_margin(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return fc


def loop_params(static, core, loop, fc1, fc255, vdd, vbr, coil_l, coil_r):
    """The loop's parameters: the pass device's weak-inversion law from
    codes 1 and 4, the OTA's GBW from the code-1 crossover
    (fc = GBW R4 I / (n UT)), the crossover at code 255 as the ceiling."""
    i1, vg1, i4, vg4, vg0 = need(loop, ["c1_i", "c1_vg", "c4_i", "c4_vg", "vg0"], "loop")
    if not (i4 > i1 > 0 and vg4 > vg1):
        raise MeasureError("loop: codes 1 and 4 do not rise")
    n_ut = (vg4 - vg1) / math.log(i4 / i1)
    r4 = static["r4_ohm"]
    gbw = fc1 * n_ut / (r4 * i1)
    i64, vha, vlb = need(core, ["c64_i", "c64_vha", "c64_vlb"], "core")
    return {"vdd_v": vdd, "vbr_v": vbr, "vg0_v": vg0,
            "pass_i_ref_a": i4, "pass_vg_ref_v": vg4, "pass_n_ut_v": n_ut,
            "gbw_hz": gbw, "fc_max_hz": fc255,
            "coil_l_h": coil_l, "coil_r_ohm": coil_r,
            "switch_r_ohm": (vha + vlb) / 2 / i64}


def nnls(a, b, iterations=500):
    """Non-negative least squares (Lawson and Hanson): x >= 0 minimising |Ax - b|."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    m, n = a.shape
    x = np.zeros(n)
    passive = np.zeros(n, dtype=bool)
    for _ in range(iterations):
        w = a.T @ (b - a @ x)
        if passive.all() or np.max(np.where(passive, -np.inf, w)) <= 1e-12 * max(1.0, np.abs(w).max()):
            return x
        passive[np.argmax(np.where(passive, -np.inf, w))] = True
        while True:
            z = np.zeros(n)
            z[passive] = np.linalg.lstsq(a[:, passive], b, rcond=None)[0]
            if np.all(z[passive] > 0):
                x = z
                break
            neg = passive & (z <= 0)
            alpha = np.min(x[neg] / (x[neg] - z[neg]))
            x = x + alpha * (z - x)
            passive &= x > 1e-300
    raise MeasureError("nnls: no convergence")


def band_psd(freq, plateaus, corners=NOISE_CORNERS):
    """One-sided PSD of the sum of first-order bands."""
    f = np.asarray(freq, dtype=float)[:, None]
    return np.sum(np.asarray(plateaus)[None, :] / (1 + (f / np.asarray(corners)[None, :]) ** 2), axis=1)


def fit_noise(freq, psd, fc=None, f_min=1.0, corners=NOISE_CORNERS):
    """Plateaus (A^2/Hz, >= 0) of the bands whose sum fits the PSD from
    f_min up, each point weighted by 1/PSD so that the fit is in relative
    terms. The PSD is that of the coil current at full scale; the model
    adds the bands to the loop's demand, so with fc (the full-scale
    crossover) they are fitted to PSD * (1 + (f/fc)^2), which its loop's
    first-order response then takes back to the PSD."""
    f = np.asarray(freq, dtype=float)
    s = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != s.shape:
        raise MeasureError("noise: frequency and PSD arrays do not match")
    if not (np.all(np.isfinite(s)) and np.all(s > 0) and np.all(np.diff(f) > 0) and f[0] > 0):
        raise MeasureError("noise: PSD not positive or frequencies not increasing")
    keep = f >= f_min * (1 - 1e-9)
    if np.count_nonzero(keep) < len(corners):
        raise MeasureError(f"noise: too few points from {f_min:g} Hz")
    f, s = f[keep], s[keep]
    if fc is not None:
        s = s * (1 + (f / fc) ** 2)
    basis = 1 / (1 + (f[:, None] / np.asarray(corners)[None, :]) ** 2)
    return nnls(basis / s[:, None], np.ones_like(s))


def loop_psd(freq, plateaus, fc):
    """The bands' PSD after the model's full-scale loop (crossover fc)."""
    f = np.asarray(freq, dtype=float)
    return band_psd(f, plateaus) / (1 + (f / fc) ** 2)


def integrated_rms(freq, psd, f_lo, f_hi):
    """rms of a one-sided PSD over [f_lo, f_hi] (trapezoids)."""
    f = np.asarray(freq, dtype=float)
    s = np.asarray(psd, dtype=float)
    sel = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    if np.count_nonzero(sel) < 2:
        raise MeasureError(f"noise: no points in {f_lo:g}..{f_hi:g} Hz")
    fs, ss = f[sel], s[sel]
    return float(math.sqrt(np.sum((ss[1:] + ss[:-1]) * np.diff(fs)) / 2))


def read_noise(path):
    """Frequency and one-sided PSD (A^2/Hz) from a wrdata file of .noise's
    onoise_spectrum (V/sqrt(Hz) of the 1 V/A coil-current voltage)."""
    data = km.read_columns(path, 2)
    return np.column_stack([data[:, 0], data[:, 1] ** 2])


def write_params(path, params, header):
    """Write the parameter file: comment lines, then `name value` lines."""
    with open(path, "w") as fh:
        for line in header:
            fh.write(f"# {line}\n")
        for name, v in params.items():
            if not math.isfinite(v):
                raise MeasureError(f"parameter {name} is not finite")
            fh.write(f"{name} {v:.9g}\n")


def read_params(path):
    """The `name value` lines of a parameter file."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing parameter file {path}")
    out = {}
    with open(path) as fh:
        for lineno, line in enumerate(fh, 1):
            f = line.split()
            if not f or f[0].startswith("#"):
                continue
            if len(f) != 2:
                raise MeasureError(f"{path}:{lineno}: not 'name value'")
            out[f[0]] = float(f[1])
    return out


# ------------------------------------------------------------ comparisons

def rel_err_pct(model, transistors):
    """Worst |model - transistors| / |transistors| in %, over pairs."""
    worst = None
    for m, t in zip(model, transistors, strict=True):
        if t == 0:
            raise MeasureError("relative error against zero")
        e = abs(m - t) / abs(t) * 100
        worst = e if worst is None else max(worst, e)
    if worst is None:
        raise MeasureError("no pairs to compare")
    return worst


def worst_lsb(model, transistors, lsb=LSB_SPEC):
    """Worst |model - transistors| in LSB, and its index."""
    m = np.asarray(model, dtype=float)
    t = np.asarray(transistors, dtype=float)
    if m.shape != t.shape or m.size == 0:
        raise MeasureError("model and transistors do not pair")
    e = np.abs(m - t) / lsb
    k = int(np.argmax(e))
    return float(e[k]), k


def linearity(currents, lsb_ideal=LSB_SPEC):
    """Worst DNL over codes 1-255 and worst INL over codes 0-255, in LSB.

    currents: the coil current at codes 0..255. DNL as the code-sweep row
    judges it (mean step of codes 1..255); INL against the line through
    codes 0 and 255, in its own mean step.
    """
    i = np.asarray(currents, dtype=float)
    if i.shape != (256,):
        raise MeasureError("linearity: not 256 codes")
    dnl, _, _ = km.code_sweep(np.arange(1, 256), i[1:], lsb_ideal)
    step = (i[255] - i[0]) / 255
    if step <= 0:
        raise MeasureError("linearity: the current does not rise with the code")
    inl = (i - i[0] - np.arange(256) * step) / step
    return dnl, float(np.max(np.abs(inl)))


def step_times(time, current, t_edge, t_end, levels, lsb=LSB_SPEC, window=100e-6,
               spread_lsb=0.05):
    """Times from t_edge until the current last leaves final +- level*lsb.

    The final value is the mean over the `window` before t_end, which must
    span at most spread_lsb; returns one time per level.
    """
    t = np.asarray(time, dtype=float)
    i = np.asarray(current, dtype=float)
    if t.shape != i.shape or t.ndim != 1:
        raise MeasureError("step: time and current do not match")
    keep = t <= t_end
    out = []
    for level in levels:
        ts, _, _ = km.settling(t[keep], i[keep], t_edge, level * lsb, window,
                               spread_lsb * lsb)
        out.append(ts)
    return out
