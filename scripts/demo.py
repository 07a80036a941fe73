"""demo.py -- khucoilbias at the typical corner: code sweep and a reversal.

Runs two of the project's benches through `signoff sim` at tt (the drawn
core's extraction and the other blocks' schematics, no mismatch):
benches/sweep.sp (coil current at every code after the trim search, one DC
sweep) and benches/settle.sp (reversal from code -255 to +255 into the coil
model), prints their figures and draws doc/img/demo_tt.png from the data
the decks wrote. The PNG in doc/img is made by this script.
"""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "meas"))
import khcmeas as km  # noqa: E402

CONFIG = "signoff/khucoilbias.toml"


def run_bench(bench):
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0", "-j", "1"]
    print("$", " ".join(cmd), flush=True)
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    print(r.stdout.strip())
    if r.returncode != 0:
        print(r.stderr.strip(), file=sys.stderr)
        raise SystemExit(f"{bench}: signoff sim failed")
    folder = os.path.join(ROOT, "build", "signoff", f"khucoilbias.sim.{bench}",
                          "spec", bench, "tt")
    if not os.path.isdir(folder):
        raise SystemExit(f"{bench}: no run folder {folder}")
    return folder


def main():
    sweep = km.whole_codes(km.read_columns(os.path.join(run_bench("sweep"), "sweep.txt"), 3))
    sweep = sweep[np.argsort(sweep[:, 0])]
    settle = km.read_columns(os.path.join(run_bench("settle"), "settle.txt"), 2)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes, cur = sweep[:, 0], sweep[:, 1]
    dnl = np.diff(cur[1:]) / ((cur[-1] - cur[1]) / 254) - 1
    fig, ax = plt.subplots(1, 3, figsize=(13, 3.6))
    ax[0].plot(codes, cur * 1e3, "-", lw=1)
    ax[0].set(xlabel="code", ylabel="coil current (mA)",
              title="code sweep, SIGN = 0")
    ax[1].plot(codes[2:], dnl, ".", ms=2)
    ax[1].set(xlabel="code", ylabel="DNL (LSB)", title="DNL, steps 2..255")
    ax[2].plot(settle[:, 0] * 1e6, settle[:, 1] * 1e3)
    ax[2].set(xlabel="time (us)", ylabel="coil current (mA)",
              title="reversal -255 -> +255 at 10 us")
    for a in ax:
        a.grid(True, alpha=0.3)
    fig.suptitle("khucoilbias, tt 1.2 V 27 C, VBR 120 mV, core extracted (c), other "
                 "blocks schematic (benches sweep.sp and settle.sp)", fontsize=9)
    fig.tight_layout()
    out = os.path.join(ROOT, "doc", "img", "demo_tt.png")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    fig.savefig(out, dpi=80)
    print("wrote", os.path.relpath(out, ROOT))


if __name__ == "__main__":
    main()
