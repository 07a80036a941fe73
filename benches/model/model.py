"""model.py -- the model bench of khucoilbias."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import modelmeas as mm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(HERE))
ERROR_LINE = re.compile(r"(^|[^a-z_])error|failed!|aborted|too small", re.IGNORECASE)


def progress(text):
    print(f"model: {text}", flush=True)


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


class Run:
    """One run of the bench: its corner, folder, header and netlist."""

    def __init__(self):
        env = os.environ
        for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                    "SIGNOFF_VDD", "SIGNOFF_VBR"):
            if not env.get(key):
                raise mm.MeasureError(f"{key} is not set")
        self.dir = env["SIGNOFF_DIR"]
        self.header = env["SIGNOFF_HEADER"]
        self.netlist = env["SIGNOFF_NETLIST"]
        self.corner = env["SIGNOFF_CORNER"]
        self.seed = env.get("SIGNOFF_SEED", "")
        self.vdd = float(env["SIGNOFF_VDD"])
        self.vbr = float(env["SIGNOFF_VBR"])
        self.cpu_start = self.cpu()

    @staticmethod
    def cpu():
        r = resource.getrusage(resource.RUSAGE_CHILDREN)
        return r.ru_utime + r.ru_stime

    def deck(self, name, prefix, overrides=None):
        """Run benches/model/NAME.sp in the run folder; its figures by name."""
        with open(os.path.join(HERE, f"{name}.sp")) as fh:
            lines = fh.read().splitlines()
        body = "\n".join(lines[1:])
        for key, value in (overrides or {}).items():
            body, count = re.subn(rf"(?m)^(\.param\b.*\b{key}=)\S+", rf"\g<1>{value}", body)
            if count != 1:
                raise mm.MeasureError(f"{name}.sp: no .param {key}")
        text = f"{lines[0]}\n.include {self.header}\n.include {self.netlist}\n{body}\n"
        path = os.path.join(self.dir, f"{name}.sp")
        with open(path, "w") as fh:
            fh.write(text)
        log_path = os.path.join(self.dir, f"{name}.log")
        err_path = os.path.join(self.dir, f"{name}.err")
        start = time.time()
        # Keep ngspice's two streams in two files: written to one, its notes on
        # stderr landed inside the figures' lines on stdout (ss_cold, ff_hot)
        with open(log_path, "w") as log, open(err_path, "w") as err:
            rc = subprocess.call(["ngspice", "-b", f"{name}.sp"], cwd=self.dir, stdout=log,
                                 stderr=err, env=dict(os.environ, ROOT=ROOT))
        with open(log_path) as fh:
            log_text = fh.read()
        with open(err_path) as fh:
            err_text = fh.read()
        bad = [line for line in (log_text + err_text).splitlines() if ERROR_LINE.search(line)]
        if rc != 0 or bad:
            raise mm.MeasureError(f"{name}.sp failed (exit {rc}): {bad[:3]}, see {log_path}")
        fig = mm.figures(log_text, prefix)
        if fig.get("done") != 1:
            raise mm.MeasureError(f"{name}.sp stopped before its end, see {log_path}")
        progress(f"{name}.sp at {self.corner} took {time.time() - start:.0f} s")
        return fig

    def model(self, mode, params, *plusargs):
        """Run the model's testbench; the lines of its output file."""
        out = os.path.join(self.dir, f"model_{mode}.txt")
        cmd = ["vvp", "-n", os.path.join(self.dir, "tb_model.vvp"), f"+khc_params={params}",
               f"+mode={mode}", f"+out={out}", *plusargs]
        res = subprocess.run(cmd, cwd=self.dir, capture_output=True, text=True)
        with open(os.path.join(self.dir, f"model_{mode}.log"), "w") as fh:
            fh.write(res.stdout + res.stderr)
        if res.returncode != 0 or "FATAL" in res.stdout + res.stderr or f"{mode} done" not in res.stdout:
            raise mm.MeasureError(f"model {mode} failed: {(res.stdout + res.stderr).strip()[-300:]}")
        for line in res.stdout.splitlines():
            if line.startswith("model trim search"):
                progress(line)
        return out

    def compile_model(self):
        compile_model(self.dir)


def compile_model(folder, step_ns=None):
    """Build the model's testbench into folder/tb_model.vvp."""
    cmd = ["iverilog", "-g2012", "-o", os.path.join(folder, "tb_model.vvp"), "-s", "tb_model"]
    if step_ns:
        cmd.append(f"-Ptb_model.STEP_NS={step_ns}")
    cmd += [os.path.join(HERE, "tb_model.sv"), os.path.join(ROOT, "model", "khc_model.sv")]
    res = subprocess.run(cmd, capture_output=True, text=True)
    if res.returncode != 0:
        raise mm.MeasureError(f"iverilog failed: {res.stderr.strip()}")


def printed(text):
    """The figures `name = number` that a run of this bench printed."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def block_params(run, static_only):
    """Run the block decks and derive the model's parameters."""
    dac = run.deck("dac", "blk")
    core = run.deck("core", "blk")
    params = mm.static_params(dac, core)
    if static_only:
        return params
    loop = run.deck("loop", "blk")
    fc = {c: mm.crossover(os.path.join(run.dir, f"loop_c{c}.txt")) for c in (1, 4, 255)}
    coil_l, coil_r = mm.coil_values(os.path.join(ROOT, "benches", "coil.spice"))
    params.update(mm.loop_params(params, core, loop, fc[1], fc[255], run.vdd, run.vbr,
                                 coil_l, coil_r))
    noise = mm.read_noise(os.path.join(run.dir, "noise_c255.txt"))
    bands = mm.fit_noise(noise[:, 0], noise[:, 1], fc=fc[255])
    for k, s in enumerate(bands):
        params[f"noise_s{k}"] = float(s)

    # crossover at code 4 as the model's law predicts it, beside the .ac's
    fc4_law = params["gbw_hz"] * params["r4_ohm"] * loop["c4_i"] / params["pass_n_ut_v"]
    emit("fc_code1_hz", fc[1])
    emit("fc_code4_hz", fc[4])
    emit("fc_code4_law_hz", fc4_law)
    emit("fc_code255_hz", fc[255])
    emit("noise_rms_ua", mm.integrated_rms(noise[:, 0], noise[:, 1], 1, 30e3) * 1e6)
    emit("noise_fit_rms_ua", mm.integrated_rms(noise[:, 0], mm.loop_psd(noise[:, 0], bands, fc[255]),
                                               1, 30e3) * 1e6)
    return params


def write_params(run, params, source):
    path = os.path.join(run.dir, "khc_params.txt")
    mm.write_params(path, params, [
        f"khc_model parameters, written by benches/model/model.py at {run.corner}"
        + (f" sample {run.seed}" if run.seed else ""),
        source])
    return path


def read_columns(path, ncols):
    return mm.km.read_columns(path, ncols)


def sample_run(run):
    """A mismatch sample: the static block runs and the model's INL."""
    params = block_params(run, static_only=True)
    path = write_params(run, params, "from the block runs dac.sp and core.sp of this sample")
    out = run.model("sweep", path, "+khc_dc")
    data = read_columns(out, 2)
    if not np.array_equal(data[:, 0], np.arange(256)):
        raise mm.MeasureError("model sweep: not codes 0..255")
    dnl, inl = mm.linearity(data[:, 1])
    emit("n_ratio", params["n_ratio"])
    emit("vos_uv", params["vos_v"] * 1e6)
    emit("sample_dnl_lsb", dnl)
    emit("inl_lsb", inl)


def nominal_run(run, params_file):
    """The corner's nominal run: parameters, then model against transistors."""
    if params_file:
        params = mm.read_params(params_file)
        progress(f"parameters taken from {params_file}, not from block runs at {run.corner}")
        path = os.path.join(run.dir, "khc_params.txt")
        shutil.copyfile(params_file, path)
    else:
        params = block_params(run, static_only=False)
        path = write_params(run, params, "from the block runs dac.sp, core.sp and loop.sp at this corner")
    emit("n_ratio", params["n_ratio"])
    emit("r4_ohm", params["r4_ohm"])
    emit("vos_uv", params["vos_v"] * 1e6)
    emit("lim_trip_ma", params["lim_trip_a"] * 1e3)

    # the regulator at codes +-255, +-1, +-4 after its own trim search, and
    # at +1, +4 with a second trim word
    wr = run.deck("lowcode", "wr")
    word, word2 = (int(round(w)) for w in mm.need(wr, ["trim_word", "trim_word2"], "lowcode"))
    keys = ["i_p255", "i_n255", "i_p1", "i_p4", "i_n1", "i_n4", "i_t1", "i_t4"]
    trans = mm.need(wr, keys, "lowcode")
    out = run.model("points", path, f"+trim={word}", f"+trim2={word2}", "+khc_quiet")
    data = read_columns(out, 3)
    if not np.array_equal(data[:, :2], [[255, word], [-255, word], [1, word], [4, word],
                                         [-1, word], [-4, word], [1, word2], [4, word2]]):
        raise mm.MeasureError("model points: not the codes and trim words asked for")
    model = data[:, 2]
    emit("trim_word", word)
    emit("trim_word2", word2)
    emit("fs_pos_ma", trans[0] * 1e3)
    emit("fs_pos_model_ma", model[0] * 1e3)
    emit("fs_neg_ma", trans[1] * 1e3)
    emit("fs_neg_model_ma", model[1] * 1e3)
    for k, name in enumerate(["p1", "p4", "n1", "n4", "t1", "t4"], start=2):
        emit(f"i_{name}_ua", trans[k] * 1e6)
        emit(f"i_{name}_model_ua", model[k] * 1e6)
    emit("fs_err_pct", mm.rel_err_pct(model[:2], trans[:2]))
    err, _ = mm.worst_lsb(model[2:], trans[2:])
    emit("lowcode_err_lsb", err)

    if run.corner != "tt":
        return

    # the model's static transfer at the transistors' trim word
    out = run.model("sweep", path, f"+trim={word}", "+khc_dc")
    data = read_columns(out, 2)
    if not np.array_equal(data[:, 0], np.arange(256)):
        raise mm.MeasureError("model sweep: not codes 0..255")
    dnl, inl = mm.linearity(data[:, 1])
    emit("dnl_lsb", dnl)
    emit("nominal_inl_lsb", inl)

    # one-LSB steps, transistors and model
    step = run.deck("lsbstep", "wr")
    if int(round(step["trim_word"])) != word:
        raise mm.MeasureError("lsbstep.sp found another trim word than lowcode.sp")
    trans = read_columns(os.path.join(run.dir, "lsb_step_transistors.txt"), 2)
    out = run.model("lsbstep", path, f"+trim={word}", "+khc_quiet")
    model = read_columns(out, 2)
    shutil.copyfile(out, os.path.join(run.dir, "lsb_step_model.txt"))
    errs = []
    for name, t_edge, t_end in (("01", 50e-6, 1.55e-3), ("12", 1.55e-3, 2.55e-3)):
        t_tr = mm.step_times(trans[:, 0], trans[:, 1], t_edge, t_end, (0.5, 0.1))
        t_md = mm.step_times(model[:, 0], model[:, 1], t_edge, t_end, (0.5, 0.1))
        for level, a, b in zip(("05", "01"), t_tr, t_md):
            emit(f"step{name}_t{level}_us", a * 1e6)
            emit(f"step{name}_t{level}_model_us", b * 1e6)
            if a <= 0:
                raise mm.MeasureError(f"step {name}: the transistors' current never left the band")
            errs.append(abs(b / a - 1) * 100)
    emit("lsb_step_err_pct", max(errs))


def main(argv):
    ap = argparse.ArgumentParser(description="the model bench (a command bench of signoff)")
    ap.add_argument("--params", help="take the model's parameters from this file, not from block runs")
    args = ap.parse_args(argv)
    try:
        run = Run()
        run.compile_model()
        if run.seed:
            progress(f"{run.corner} sample {run.seed}: prints inl_lsb (row inl_model)")
            sample_run(run)
        else:
            progress(f"{run.corner} nominal: prints fs_err_pct and lowcode_err_lsb"
                     + (", dnl_lsb and lsb_step_err_pct" if run.corner == "tt" else ""))
            nominal_run(run, args.params)
        progress(f"simulators' CPU time {run.cpu() - run.cpu_start:.0f} s")
    except (mm.MeasureError, OSError, ValueError) as exc:
        print(f"model: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
