#!/usr/bin/env python3
# khc_cal logic bench

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BUILD = os.path.join(ROOT, "build", "logic")
PARAMS = os.path.join(ROOT, "tests", "cases", "khc_params_tt.txt")
RTL = os.path.join(ROOT, "rtl", "khc_cal.sv")
MODEL = os.path.join(ROOT, "model", "khc_model.sv")
HERE = os.path.join(ROOT, "tests", "logic")


class FigureError(Exception):
    pass


def read_results(text, names):
    """Counts printed as `result NAME N`, each exactly once, for every name."""
    values = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != "result":
            continue
        if len(parts) != 3:
            raise FigureError(f"unparsed result line: {line!r}")
        name, value = parts[1], parts[2]
        if name in values:
            raise FigureError(f"{name} printed twice")
        try:
            count = int(value)
        except ValueError:
            raise FigureError(f"{name}: {value!r} is not a count") from None
        if count < 0:
            raise FigureError(f"{name}: negative count {count}")
        values[name] = count
    missing = [name for name in names if name not in values]
    if missing:
        raise FigureError("no result for " + ", ".join(missing))
    return {name: values[name] for name in names}


def run(command, log):
    """Run a command, echo its output as it comes, fail on a non-zero exit."""
    print("logic: " + " ".join(os.path.relpath(part, ROOT) if part.startswith(ROOT) else part
                               for part in command), flush=True)
    lines = []
    with subprocess.Popen(command, cwd=BUILD, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line)
    text = "".join(lines)
    with open(os.path.join(BUILD, log), "w") as handle:
        handle.write(text)
    if process.returncode != 0:
        raise FigureError(f"{command[0]} exited with {process.returncode}")
    return text


def main():
    os.makedirs(BUILD, exist_ok=True)
    try:
        # compile and run the bench around the model
        bench = os.path.join(BUILD, "tb_khc_cal.vvp")
        run(["iverilog", "-g2012", "-o", bench, os.path.join(HERE, "tb_khc_cal.sv"), RTL, MODEL],
            "iverilog_bench.log")
        text = run(["vvp", "-n", bench, "+khc_dc", "+khc_params=" + PARAMS], "bench.log")
        bench_results = read_results(text, ["cases", "checks", "failures"])

        # compile and run the reset test
        reset = os.path.join(BUILD, "tb_khc_cal_reset.vvp")
        run(["iverilog", "-g2012", "-o", reset, os.path.join(HERE, "tb_khc_cal_reset.sv"), RTL],
            "iverilog_reset.log")
        text = run(["vvp", "-n", reset], "reset.log")
        reset_results = read_results(text, ["reset_unknown"])
    except (FigureError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {bench_results['failures']}")
    print(f"checks = {bench_results['checks']}")
    print(f"reset_unknown = {reset_results['reset_unknown']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
