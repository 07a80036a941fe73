"""post.py BENCH -- the figures of a bench, from the data its deck wrote.

Run by signoff after each run of a deck (the bench's `post`), in the
project's root, with SIGNOFF_DIR naming the run folder; prints
`name = number` lines. Each deck writes its waveforms with ngspice's
`wrdata` under `set wr_singlescale` (one scale column, then one column per
real vector, two per complex one). A missing or garbled file, or a
waveform that cannot give the figure, ends with an error and exit code 1.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import khcmeas as km  # noqa: E402

LSB_SPEC = 78.43e-6          # specification's coil-current step, A
BAND = 78e-6                 # settling band of the specification, A


def run_dir():
    d = os.environ.get("SIGNOFF_DIR", "")
    if not d or not os.path.isdir(d):
        raise km.MeasureError("SIGNOFF_DIR does not name a run folder")
    return d


FIGURES = []


def emit(name, value):
    """Keep a figure; main() prints them all once every input has been read."""
    FIGURES.append((name, value))


def post_loop(d):
    for code in ("code1", "code255"):
        data = km.read_columns(os.path.join(d, f"loop_{code}.txt"), 3)
        t = data[:, 1] + 1j * data[:, 2]
        pm, fc = km.phase_margin(data[:, 0], t)
        emit(f"fc_{code}_hz", fc)
        emit(f"pm_{code}_deg", pm)


def post_settle(d):
    data = km.read_columns(os.path.join(d, "settle.txt"), 2)
    t0 = 10e-6
    ts, ifin, ipk = km.settling(data[:, 0], data[:, 1], t0, BAND,
                                window=10e-6, spread_max=20e-6)
    emit("i_final_ma", ifin * 1e3)
    emit("i_peak_ma", ipk * 1e3)
    emit("t_settle_us", ts * 1e6)


def post_sweep(d):
    # sweep.txt: code (whole and in between), coil current, VG
    data = km.whole_codes(km.read_columns(os.path.join(d, "sweep.txt"), 3))
    data = data[np.argsort(data[:, 0])]
    if not np.array_equal(data[:, 0], np.arange(0, 256)):
        raise km.MeasureError("sweep.txt: the whole codes are not exactly 0..255")
    codes, cur = data[:, 0], data[:, 1]
    dnl, gerr, lsb = km.code_sweep(codes[1:], cur[1:], LSB_SPEC)
    emit("i_code0_ua", cur[0] * 1e6)
    emit("i255_ma", cur[-1] * 1e3)
    emit("vg_code255_v", data[-1, 2])
    emit("lsb_ua", lsb * 1e6)
    emit("dnl_max_lsb", dnl)
    emit("gain_err_pct", gerr)
    # cross-check: the same codes built from the bit weights
    pick = np.isin(codes, km.WEIGHT_CODES)
    wdnl, _, _, sup = km.code_sweep_from_weights(codes[pick], cur[pick], LSB_SPEC,
                                                 max_superposition_lsb=np.inf)
    emit("weights_dnl_lsb", wdnl)
    emit("superposition_err_lsb", sup)


def post_calib(d, ring=False):
    # calib.txt: time, coil current, DONE, RST_N, TRIMSAT (the transient)
    data = km.read_columns(os.path.join(d, "calib.txt"), 5)
    t, done, rst, sat = data[:, 0], data[:, 2], data[:, 3], data[:, 4]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    t_rst = km.first_crossing(t, rst, vdd / 2, rising=True)
    # the deck stops 1 us (calib) or 7 us (calib_ring) after DONE; without
    # DONE the count to the end, plus one, is a lower bound that fails the row
    try:
        t_done = km.first_crossing(t, done, vdd / 2, t_from=t_rst, rising=True)
    except km.MeasureError:
        emit("cal_cycles", km.clock_edges_between(t_rst, t[-1], 0.5e-6, 1e-6) + 1)
        emit("trimsat_v", sat[-1])
    else:
        tail = 7e-6 if ring else 0.6e-6
        if t[-1] < t_done + tail - 1e-9:
            raise km.MeasureError(f"calib.txt: the transient ends before DONE + {tail * 1e6:g} us")
        emit("cal_cycles", km.clock_edges_between(t_rst, t_done, 0.5e-6, 1e-6))
        emit("trimsat_v", km.window_extremes(t, sat, t_done + 0.4e-6, t_done + 0.6e-6)[1])
        if ring:
            lo, hi = km.window_extremes(t, data[:, 1], t_done + 5e-6, t_done + 7e-6)
            emit("ring_pp_ua", (hi - lo) * 1e6)
    # calib_dc.txt: code, settled coil current (operating points, word held)
    dc = km.read_columns(os.path.join(d, "calib_dc.txt"), 2)
    if list(dc[:, 0]) != [0.0, 4.0]:
        raise km.MeasureError("calib_dc.txt: expected the rows of code 0 and code 4")
    i0, i4 = abs(dc[0, 1]), dc[1, 1]
    e4 = abs(i4 - 4 * LSB_SPEC)
    emit("i_code0_ua", i0 * 1e6)
    emit("i_code4_ua", i4 * 1e6)
    emit("i_code4_err_ua", e4 * 1e6)
    emit("i0_ua", max(i0, e4) * 1e6)


def post_calib_ring(d):
    post_calib(d, ring=True)


def post_r7(d):
    # columns: time, COILA, COILB, FOOT, coil-winding current
    data = km.read_columns(os.path.join(d, "r7.txt"), 5)
    t = data[:, 0]
    lo_all, hi_all = [], []
    for name, t0 in (("a", 10e-6), ("c", 140e-6), ("d", 215e-6)):
        lows, highs = [], []
        for col in (1, 2, 3):
            lo, hi = km.window_extremes(t, data[:, col], t0, t0 + 30e-6)
            lows.append(lo)
            highs.append(hi)
        emit(f"r7_event_{name}_min_v", min(lows))
        emit(f"r7_event_{name}_max_v", max(highs))
        lo_all += lows
        hi_all += highs
    emit("r7_min_v", min(lo_all))
    emit("r7_max_v", max(hi_all))
    lo, hi = km.window_extremes(t, data[:, 4], 75e-6, 100e-6)
    emit("r8_cal_exit_peak_ma", max(abs(lo), abs(hi)) * 1e3)


POSTS = {"loop": post_loop, "settle": post_settle, "sweep": post_sweep,
         "calib": post_calib, "calib_ring": post_calib_ring, "r7": post_r7}


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        print(f"usage: post.py {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    try:
        POSTS[argv[1]](run_dir())
    except km.MeasureError as err:
        print(f"post.py {argv[1]}: {err}", file=sys.stderr)
        return 1
    for name, value in FIGURES:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
