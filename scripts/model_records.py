"""model_records.py -- the model's records too long for CI (runs/)."""

import argparse
import concurrent.futures
import datetime
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import model as bench  # noqa: E402
import modelmeas as mm  # noqa: E402

CONFIG = "signoff/khucoilbias.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
OUT = os.path.join(ROOT, "build", "records")


def progress(text):
    print(f"model_records: {text}", flush=True)


def signoff_model(corner, record):
    """`signoff sim` of the model bench at one corner, nominal, in the
    record's own folder; its run folder and the figures it printed."""
    out = os.path.join(OUT, record, corner)
    cmd = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0", "--out", out]
    progress(" ".join(cmd))
    # away from tt the rows held at tt alone are "not measured" and signoff
    # exits 1, so the run is judged by its own log
    res = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    run_dir = os.path.join(out, "spec", "model", corner)
    log = os.path.join(run_dir, "command.log")
    if not os.path.isfile(log):
        raise mm.MeasureError(f"signoff sim at {corner} failed:\n{res.stdout}{res.stderr}")
    with open(log) as fh:
        text = fh.read()
    fig = bench.printed(text)
    if "model: error" in text or "fs_err_pct" not in fig or "lowcode_err_lsb" not in fig:
        raise mm.MeasureError(f"the model bench failed at {corner}, see {log}")
    return run_dir, fig


def spice_dir(run_dir):
    """The .spiceinit folder of a signoff run folder OUT/spec/BENCH/CORNER."""
    return os.path.normpath(os.path.join(run_dir, "..", "..", "..", "spice"))


def run_env(run_dir, new_dir, corner):
    """A Run of the model bench in new_dir with the header, netlist and
    .spiceinit of a signoff run folder."""
    os.makedirs(new_dir, exist_ok=True)
    with open(os.path.join(run_dir, "header.spice")) as fh:
        header = fh.read()
    vdd = [line.split("=")[1] for line in header.splitlines() if line.startswith(".param vdd=")][0]
    vbr = [line.split("=")[1] for line in header.splitlines() if line.startswith(".param vbr=")][0]
    os.environ.update({
        "SIGNOFF_DIR": new_dir, "SIGNOFF_HEADER": os.path.join(run_dir, "header.spice"),
        "SIGNOFF_NETLIST": os.path.join(run_dir, "cells.spice"), "SIGNOFF_CORNER": corner,
        "SIGNOFF_SEED": "", "SIGNOFF_VDD": vdd, "SIGNOFF_VBR": vbr,
        "SPICE_USERINIT_DIR": spice_dir(run_dir)})
    run = bench.Run()
    run.compile_model()
    return run


def git_head():
    res = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return res.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write_record(name, command, lines):
    path = os.path.join(ROOT, "runs", name)
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    with open(path, "w") as fh:
        fh.write(f"Command: {command}\n")
        fh.write(f"Commit: {STARTED_AT}; run started {STARTED}, ended {now}\n")
        fh.write("Netlists: khc_core from its capacitance extraction (make core-netlist); "
                 "khc_bias, khc_dac, khc_hbridge, khc_comp from their schematics\n\n")
        fh.write("\n".join(lines) + "\n")
    progress(f"wrote {path}")


# ------------------------------------------------------------ corner swap

def corner_swap(args):
    """R21: the model with tt's parameters against the transistors at ff_cold."""
    tt_dir, _ = signoff_model("tt", "swap")
    ffc_dir, own = signoff_model("ff_cold", "swap")
    swap_dir = os.path.join(OUT, "swap", "with_tt_params")
    shutil.rmtree(swap_dir, ignore_errors=True)
    run_env(ffc_dir, swap_dir, "ff_cold")
    cmd = [sys.executable, os.path.join(ROOT, "benches", "model", "model.py"),
           "--params", os.path.join(tt_dir, "khc_params.txt")]
    progress(" ".join(cmd))
    res = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(swap_dir, "command.log"), "w") as fh:
        fh.write(res.stdout + res.stderr)
    if res.returncode != 0:
        raise mm.MeasureError(f"model.py --params failed:\n{res.stdout}{res.stderr}")
    swap = bench.printed(res.stdout)
    names = ["trim_word", "trim_word2", "i_p1_ua", "i_p4_ua", "i_n1_ua", "i_n4_ua", "i_t1_ua", "i_t4_ua"]
    lines = ["The model bench at ff_cold, once with its own parameters (block runs at",
             "ff_cold) and once with those of a tt run, against the same whole-regulator",
             "operating points at ff_cold. Row model_lowcode: at most 0.25 LSB.", "",
             f"{'figure':<22}{'transistors':>14}{'model ff_cold':>16}{'model tt params':>18}"]
    for n in names[2:]:
        lines.append(f"{n:<22}{own[n]:>14.3f}{own[n.replace('_ua', '_model_ua')]:>16.3f}"
                     f"{swap[n.replace('_ua', '_model_ua')]:>18.3f}")
    lines += ["",
              f"trim words (transistors' search, second word): {int(own['trim_word'])}, {int(own['trim_word2'])}",
              f"lowcode_err_lsb, own parameters: {own['lowcode_err_lsb']:.4f} "
              f"({'met' if own['lowcode_err_lsb'] <= 0.25 else 'missed'})",
              f"lowcode_err_lsb, tt's parameters: {swap['lowcode_err_lsb']:.4f} "
              f"({'met' if swap['lowcode_err_lsb'] <= 0.25 else 'missed'})",
              f"fs_err_pct, own parameters: {own['fs_err_pct']:.4f}; tt's parameters: {swap['fs_err_pct']:.4f} "
              "(model_agreement: at most 1)"]
    write_record("model_corner_swap.txt", "make model-corner-swap", lines)


# ------------------------------------------------------------- linearity

def mismatch_header(seed):
    lib = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    return "\n".join([
        f"* tt sample {seed}",
        f".lib {lib}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {lib}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {lib}/cornerRES.lib res_typ_mismatch",
        f".lib {lib}/cornerCAP.lib cap_typ_mismatch",
        f".lib {lib}/cornerHBT.lib hbt_typ_mismatch",
        f".lib {lib}/cornerDIO.lib dio_tt",
        f".option seed={seed} reltol=1e-4",
        ".temp 27", ".param vdd=1.2", ".param vbr=0.12", ""])


def linearity_seed(seed, tt_dir, nominal):
    """DAC block run of one mismatch seed, then the model's static sweep."""
    d = os.path.join(OUT, "linearity", "seeds", f"seed{seed}")
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "header.spice"), "w") as fh:
        fh.write(mismatch_header(seed))
    with open(os.path.join(d, "cells.spice"), "w") as fh:
        for cell in ("khc_bias", "khc_dac"):
            with open(os.path.join(ROOT, "design", f"{cell}.spice")) as src:
                fh.write(src.read() + "\n")
    env = {"SIGNOFF_DIR": d, "SIGNOFF_HEADER": os.path.join(d, "header.spice"),
           "SIGNOFF_NETLIST": os.path.join(d, "cells.spice"), "SIGNOFF_CORNER": "tt",
           "SIGNOFF_SEED": str(seed), "SIGNOFF_VDD": "1.2", "SIGNOFF_VBR": "0.12",
           "SPICE_USERINIT_DIR": spice_dir(tt_dir)}
    os.environ.update(env)
    run = bench.Run()
    dac = run.deck("dac", "blk")
    params = dict(nominal)
    for k in range(8):
        params[f"dac_w{k}"] = dac[f"bit{k}"] - dac["leak"]
    params["dac_leak"] = dac["leak"]
    path = os.path.join(d, "khc_params.txt")
    mm.write_params(path, params, [f"tt, DAC weights of mismatch seed {seed}, the rest nominal"])
    shutil.copyfile(os.path.join(OUT, "linearity", "tb_model.vvp"), os.path.join(d, "tb_model.vvp"))
    out = run.model("sweep", path, "+khc_dc")
    data = mm.km.read_columns(out, 2)
    dnl, inl = mm.linearity(data[:, 1])
    return seed, dnl, inl, data[255, 1]


def linearity(args):
    """INL and DNL of the model over many mismatch seeds of the DAC."""
    tt_dir, _ = signoff_model("tt", "linearity")
    nominal = mm.read_params(os.path.join(tt_dir, "khc_params.txt"))
    os.makedirs(os.path.join(OUT, "linearity"), exist_ok=True)
    bench.compile_model(os.path.join(OUT, "linearity"))
    rows = []
    failed = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(linearity_seed, s, tt_dir, nominal): s for s in range(1, args.seeds + 1)}
        for fut in concurrent.futures.as_completed(futures):
            try:
                rows.append(fut.result())
            except mm.MeasureError as exc:
                failed.append((futures[fut], str(exc)))
            if len(rows) % 20 == 0:
                progress(f"{len(rows)} of {args.seeds} seeds done")
    rows.sort()
    dnl = np.array([r[1] for r in rows])
    inl = np.array([r[2] for r in rows])
    fs = np.array([r[3] for r in rows])
    worst = sorted(rows, key=lambda r: -r[2])[:5]
    lines = [f"The model's static transfer at tt over {args.seeds} mismatch seeds of the DAC",
             "(benches/model/dac.sp with khc_bias and khc_dac, mos_tt_mismatch, seeds",
             f"1-{args.seeds}); N, R4, the offset, the trim law and the limiter from the",
             "nominal tt run of the model bench; the trim word from the model's own search.",
             "DNL over the steps of codes 1-255; INL over codes 0-255 against the line",
             "through codes 0 and 255. Limits: INL within 1 LSB (stretch row inl_model),",
             "DNL at most 0.5 LSB (row model_dnl, nominal).", "",
             f"seeds run: {len(rows)}; failed: {len(failed)}",
             f"INL: mean {inl.mean():.3f}, sigma {inl.std():.3f}, worst {inl.max():.3f} LSB; "
             f"above 1 LSB: {int(np.sum(inl > 1))}",
             f"DNL: mean {dnl.mean():.3f}, sigma {dnl.std():.3f}, worst {dnl.max():.3f} LSB; "
             f"above 0.5 LSB: {int(np.sum(dnl > 0.5))}",
             f"full scale: mean {fs.mean() * 1e3:.3f} mA, sigma {fs.std() * 1e3:.3f} mA, "
             f"lowest {fs.min() * 1e3:.3f} mA", "",
             "worst five seeds by INL (seed, INL, DNL):"]
    lines += [f"  {s} {i:.3f} {d:.3f}" for s, d, i, _ in worst]
    if failed:
        lines += ["", "failed seeds:"] + [f"  {s}: {e}" for s, e in failed]
    write_record("model_linearity.txt", f"make linearity (seeds 1-{args.seeds})", lines)
    return 1 if failed else 0


# ------------------------------------------------------------ long noise

def welch(x, dt, seg):
    """One-sided PSD of x by averaged Hann-windowed periodograms of `seg`
    samples, half overlapping."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) < seg or seg < 16 or not np.all(np.isfinite(x)):
        raise mm.MeasureError(f"welch: {x.size} samples, fewer than a segment of {seg}")
    x = x - np.mean(x)
    w = np.hanning(seg)
    scale = 2 * dt / np.sum(w ** 2)
    starts = range(0, len(x) - seg + 1, seg // 2)
    psd = np.mean([np.abs(np.fft.rfft(w * x[s:s + seg])) ** 2 for s in starts], axis=0) * scale
    return np.fft.rfftfreq(seg, dt), psd


def noise_corner(corner, span_ms):
    run_dir, own = signoff_model(corner, "noise")
    d = os.path.join(OUT, "noise", "long", corner)
    shutil.rmtree(d, ignore_errors=True)
    run = run_env(run_dir, d, corner)
    run.deck("loop", "blk", {"nz_lo": "0.1", "nz_hi": "1meg", "nz_ppd": "10"})
    noise = mm.read_noise(os.path.join(d, "noise_c255.txt"))
    params = mm.read_params(os.path.join(run_dir, "khc_params.txt"))
    bands = mm.fit_noise(noise[:, 0], noise[:, 1], fc=params["fc_max_hz"])
    for k, s in enumerate(bands):
        params[f"noise_s{k}"] = float(s)
    path = os.path.join(d, "khc_params.txt")
    mm.write_params(path, params, [f"{corner}: the bench's parameters, noise bands fitted 0.1 Hz-1 MHz"])

    # the model's sequence at 1 us steps, sampled every 5 us
    bench.compile_model(d, step_ns=1000)
    word = int(round(own["trim_word"]))
    out = run.model("noise", path, f"+trim={word}", "+khc_seed=1", f"+span_ms={span_ms}", "+every_ns=5000")
    seq = mm.km.read_columns(out, 2)
    f_seq, s_seq = welch(seq[:, 1], 5e-6, 100000)
    lines = [f"{corner}: .noise rms 1 Hz-30 kHz {mm.integrated_rms(noise[:, 0], noise[:, 1], 1, 30e3) * 1e6:.2f} uA, "
             f"0.1 Hz-1 MHz {mm.integrated_rms(noise[:, 0], noise[:, 1], 0.1, 1e6) * 1e6:.2f} uA; "
             f"bands through the model's loop {mm.integrated_rms(noise[:, 0], mm.loop_psd(noise[:, 0], bands, params['fc_max_hz']), 1, 30e3) * 1e6:.2f} uA; "
             f"model sequence {mm.integrated_rms(f_seq[1:], s_seq[1:], 2, 30e3) * 1e6:.2f} uA (2 Hz-30 kHz)",
             f"  {'band Hz':<16}{'.noise uA':>10}{'model uA':>10}"]
    for lo, hi in ((2, 10), (10, 100), (100, 1e3), (1e3, 1e4), (1e4, 3e4)):
        lines.append(f"  {lo:>7g}-{hi:<8g}{mm.integrated_rms(noise[:, 0], noise[:, 1], lo, hi) * 1e6:>10.2f}"
                     f"{mm.integrated_rms(f_seq[1:], s_seq[1:], lo, hi) * 1e6:>10.2f}")
    np.savetxt(os.path.join(d, "noise_long.txt"), noise)
    return corner, lines


def noise_long(args):
    """The long coil-current spectrum at the five corners, and the model's
    seeded sequence against it."""
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for corner, lines in pool.map(noise_corner, CORNERS, [args.span_ms] * len(CORNERS)):
            results[corner] = lines
            progress(f"{corner} done")
    lines = ["The coil current's noise at code 255: .noise of the regulator's loop",
             "(benches/model/loop.sp, 0.1 Hz-1 MHz, 10 points a decade, trim word 0) and",
             f"the model's seeded sequence (seed 1, {args.span_ms:g} ms at 1 us steps, sampled every",
             "5 us, Welch PSD in 0.5 s Hann segments) with its bands fitted to that spectrum",
             "from 1 Hz up, through the model's own loop at full scale. The model's bands",
             "start at 1 Hz, so below 1 Hz its spectrum is flat. The specification's row:",
             "1 Hz-30 kHz at most 39 uA rms.", ""]
    for corner in CORNERS:
        lines += results[corner] + [""]
    write_record("model_noise_long.txt", f"make noise-long (span {args.span_ms:g} ms)", lines)


STARTED = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
STARTED_AT = ""


def main(argv):
    global STARTED_AT
    STARTED_AT = git_head()
    ap = argparse.ArgumentParser(description="the model's long records")
    sub = ap.add_subparsers(dest="what", required=True)
    sub.add_parser("corner-swap")
    p = sub.add_parser("linearity")
    p.add_argument("--seeds", type=int, default=200)
    p.add_argument("--jobs", type=int, default=3)
    p = sub.add_parser("noise-long")
    p.add_argument("--span-ms", type=float, default=2000)
    p.add_argument("--jobs", type=int, default=3)
    args = ap.parse_args(argv)
    try:
        return {"corner-swap": corner_swap, "linearity": linearity,
                "noise-long": noise_long}[args.what](args) or 0
    except mm.MeasureError as exc:
        print(f"model_records: error: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
