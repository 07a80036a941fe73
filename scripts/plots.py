"""plots.py -- the datasheet's curves at tt, from the project's benches.

Runs each bench through `signoff sim signoff/khucoilbias.toml BENCH --corner
tt --samples 0 -j 1` (or, with --reuse, reads the run folders that an
earlier call left in build/signoff/) and draws the PNGs of doc/img/. The
one-LSB step comes from the model bench's two files; without them the other
plots are still written and the script exits with code 1.

    python3 scripts/plots.py [--reuse]
"""

import argparse
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "meas"))
import khcmeas as km  # noqa: E402

CONFIG = "signoff/khucoilbias.toml"
IMG = os.path.join(ROOT, "doc", "img")
DPI = 80
SIZE = (6.4, 3.6)
WIDE = (8.0, 3.6)
CORNER = "tt 1.2 V 27 C, VBR 120 mV"
NETLIST = "core extracted (c), other blocks schematic"
LSB = 78.43e-6


class PlotError(Exception):
    """A run or a file that a plot needs is missing."""


def run_folder(bench):
    return os.path.join(ROOT, "build", "signoff", f"khucoilbias.sim.{bench}",
                        "spec", bench, "tt")


def run_bench(bench, reuse):
    """The tt run folder of a bench, simulated unless reuse finds it."""
    folder = run_folder(bench)
    if reuse and os.path.isdir(folder):
        print(f"{bench}: reusing {os.path.relpath(folder, ROOT)}", flush=True)
        return folder
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0", "-j", "1"]
    print("$", " ".join(cmd), flush=True)
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    print(r.stdout.strip(), flush=True)
    if r.returncode != 0:
        print(r.stderr.strip(), file=sys.stderr)
        raise PlotError(f"{bench}: signoff sim failed")
    if not os.path.isdir(folder):
        raise PlotError(f"{bench}: no run folder {folder}")
    return folder


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(fig, out):
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    pyplot().close(fig)
    print(f"wrote {os.path.relpath(out, ROOT)} ({os.path.getsize(out) // 1024} kB)", flush=True)


def caption(bench):
    return f"{bench}, {CORNER}, {NETLIST}"


# ---------------------------------------------------------------- plots

def plot_sweep(folder, out):
    data = km.whole_codes(km.read_columns(os.path.join(folder, "sweep.txt"), 3))
    data = data[np.argsort(data[:, 0])]
    if not np.array_equal(data[:, 0], np.arange(0, 256)):
        raise km.MeasureError("sweep.txt: the whole codes are not exactly 0..255")
    codes, cur = data[:, 0], data[:, 1]
    lsb = (cur[255] - cur[1]) / 254
    dnl = np.diff(cur[1:]) / lsb - 1
    plt = pyplot()
    fig, ax = plt.subplots(1, 2, figsize=WIDE)
    ax[0].plot(codes, cur * 1e3, lw=1)
    ax[0].set(xlabel="code", ylabel="coil current (mA)", title="transfer, SIGN = 0")
    ax[1].plot(codes[2:], dnl, ".", ms=2)
    ax[1].set(xlabel="code", ylabel="DNL (LSB)", title="DNL, steps to codes 2-255")
    for a in ax:
        a.grid(True, alpha=0.3)
    fig.suptitle(caption("sweep.sp (one DC sweep after trim)"), fontsize=8)
    save(fig, out)


def plot_noise(folder, out):
    data = km.read_columns(os.path.join(folder, "noise.txt"), 2)
    f, psd = data[:, 0], data[:, 1]
    plt = pyplot()
    fig, ax = plt.subplots(figsize=SIZE)
    ax.loglog(f, psd * 1e9, lw=1)
    ax.set(xlabel="frequency (Hz)", ylabel="coil-current noise (nA/rtHz)",
           title="code 255, .noise estimate (the bench integrates 1 Hz-30 kHz)")
    ax.grid(True, which="both", alpha=0.3)
    fig.suptitle(caption("noise.sp"), fontsize=8)
    save(fig, out)


def plot_loop(folder, out):
    plt = pyplot()
    fig, ax = plt.subplots(1, 2, figsize=WIDE)
    for code in ("code1", "code255"):
        data = km.read_columns(os.path.join(folder, f"loop_{code}.txt"), 3)
        f, t = data[:, 0], data[:, 1] + 1j * data[:, 2]
        pm, fc = km.phase_margin(f, t)
        label = f"{code.replace('code', 'code ')}: PM {pm:.0f} deg at {fc / 1e3:.3g} kHz"
        ax[0].semilogx(f, 20 * np.log10(np.abs(t)), lw=1, label=label)
        ax[1].semilogx(f, np.unwrap(np.angle(t)) * 180 / np.pi, lw=1)
    ax[0].axhline(0, color="k", lw=0.5)
    ax[0].set(xlabel="frequency (Hz)", ylabel="|T| (dB)", title="loop gain")
    ax[0].legend(fontsize=7)
    ax[1].axhline(-180, color="k", lw=0.5)
    ax[1].set(xlabel="frequency (Hz)", ylabel="phase of T (deg)", title="phase")
    for a in ax:
        a.set_xlim(1e-1, 1e7)
        a.grid(True, alpha=0.3)
    fig.suptitle(caption("loop.sp"), fontsize=8)
    save(fig, out)


def plot_reversal(folder, out):
    data = km.read_columns(os.path.join(folder, "settle.txt"), 2)
    t, i = data[:, 0], data[:, 1]
    plt = pyplot()
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(t * 1e6, i * 1e3, lw=1)
    ax.set(xlabel="time (us)", ylabel="coil current (mA)",
           title="code -255 to +255 at 10 us, into the coil model")
    ax.grid(True, alpha=0.3)
    fig.suptitle(caption("settle.sp"), fontsize=8)
    save(fig, out)


def plot_calib(folder, out):
    data = km.read_columns(os.path.join(folder, "calib.txt"), 5)
    t, i, done, rst = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    plt = pyplot()
    fig, ax = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                           gridspec_kw={"height_ratios": [3, 1]})
    # clip the bridge edges' capacitive spikes (mA for tens of ns), so that
    # the code-0 current shows
    ax[0].plot(t * 1e6, i * 1e6, lw=1)
    ax[0].set(ylabel="coil current (uA)", ylim=(-20, 60),
              title="start-up calibration at code 0 (edge spikes clipped)")
    ax[1].plot(t * 1e6, rst, lw=1, label="RST_N")
    ax[1].plot(t * 1e6, done, lw=1, label="DONE")
    ax[1].set(xlabel="time (us)", ylabel="V")
    ax[1].legend(fontsize=7, loc="center left")
    for a in ax:
        a.grid(True, alpha=0.3)
    fig.suptitle(caption("calib.sp, logic in d_cosim"), fontsize=8)
    save(fig, out)


def plot_lsb_step(folder, out):
    """One-LSB steps of the transistors and of the model (time, coil current)."""
    plt = pyplot()
    fig, ax = plt.subplots(figsize=SIZE)
    for name, style in (("transistors", "-"), ("model", "--")):
        data = km.read_columns(os.path.join(folder, f"lsb_step_{name}.txt"), 2)
        ax.plot(data[:, 0] * 1e3, data[:, 1] / LSB, style, lw=1, label=name)
    ax.set(xlabel="time (ms)", ylabel="coil current (LSB of 78.43 uA)",
           title="one-LSB steps at low codes")
    ax.legend(fontsize=7)
    ax.grid(True, alpha=0.3)
    fig.suptitle(f"model bench, {CORNER}, transistors ({NETLIST}) and model", fontsize=8)
    save(fig, out)


PLOTS = (
    ("sweep", plot_sweep, "sweep_tt.png"),
    ("noise", plot_noise, "noise_tt.png"),
    ("loop", plot_loop, "loop_tt.png"),
    ("settle", plot_reversal, "reversal_tt.png"),
    ("calib", plot_calib, "calib_tt.png"),
    ("model", plot_lsb_step, "lsb_step_tt.png"),
)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--reuse", action="store_true",
                        help="read the run folders that are there instead of simulating")
    args = parser.parse_args(argv[1:])
    os.makedirs(IMG, exist_ok=True)
    failed = []
    for bench, plot, png in PLOTS:
        try:
            plot(run_bench(bench, args.reuse), os.path.join(IMG, png))
        except (PlotError, km.MeasureError) as err:
            print(f"plots.py: {png} not made: {err}", file=sys.stderr, flush=True)
            failed.append(png)
    if failed:
        print(f"plots.py: {len(failed)} plot(s) not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
