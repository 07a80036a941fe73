#!/usr/bin/env python3
# Dense calibration sweep

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "logic"))
import run_logic as rl  # noqa: E402

STEP_LSB = 0.01
PARAMETER_SETS = [
    ("tt", "khc_params_tt.txt"),
    ("ss_hot trim step", "khc_params_ss_hot_trim.txt"),
    ("ff_cold trim step", "khc_params_ff_cold_trim.txt"),
    ("ff_hot trim step and bits", "khc_params_ff_hot_trim.txt"),
]
RECORD = os.path.join(ROOT, "runs", "calsweep.txt")


def main():
    os.makedirs(rl.BUILD, exist_ok=True)
    record = [
        "# Dense calibration sweep of khc_cal with the model (Icarus), written by",
        "# scripts/calsweep.py (`make calsweep`). Every offset from beyond the",
        f"# lower end of the trim range to beyond the upper end, {STEP_LSB} LSB apart, at 1 MHz;",
        "# the worst residual is taken over the offsets inside the range, and",
        "# every failed check is listed.",
        "",
    ]
    total_failures = 0
    try:
        # compile the bench once
        bench = os.path.join(rl.BUILD, "tb_khc_cal_sweep.vvp")
        rl.run(["iverilog", "-g2012", "-o", bench, os.path.join(rl.HERE, "tb_khc_cal.sv"),
                rl.RTL, rl.MODEL], "iverilog_sweep.log")

        # sweep each parameter set
        for name, file_name in PARAMETER_SETS:
            params = os.path.join(ROOT, "tests", "cases", file_name)
            text = rl.run(["vvp", "-n", bench, "+khc_dc", "+khc_params=" + params,
                           f"+sweep_step_lsb={STEP_LSB}"], "sweep.log")
            results = rl.read_results(text, ["cases", "checks", "failures"])
            summary = [line for line in text.splitlines()
                       if line.startswith("trim LSB") or line.startswith("sweep worst")]
            if len(summary) != 2:
                raise rl.FigureError(f"{file_name}: no summary of the sweep")
            misses = [line for line in text.splitlines() if line.startswith("MISS")]
            record.append(f"## {name} (tests/cases/{file_name})")
            record.extend(summary)
            record.append(f"{results['cases']} offsets, {results['checks']} checks, "
                          f"{results['failures']} failures")
            record.extend(misses)
            record.append("")
            total_failures += results["failures"]
    except (rl.FigureError, OSError) as error:
        print(f"calsweep: {error}", file=sys.stderr)
        return 1

    with open(RECORD, "w") as handle:
        handle.write("\n".join(record))
    print(f"calsweep: {total_failures} failures, record in {os.path.relpath(RECORD, ROOT)}")
    return 1 if total_failures else 0


if __name__ == "__main__":
    sys.exit(main())
