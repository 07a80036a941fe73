#!/usr/bin/env python3
# khc_cal through the stock OpenROAD flow

import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
STAGES = os.path.join("ihp-sg13g2", "khc_cal", "base")
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class ReportError(Exception):
    pass


def route_violations(text):
    """Violations left by the detailed router: its last count, once it has finished."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ReportError("detailed routing did not complete")
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", line.strip())
        if not match:
            raise ReportError(f"unparsed violation count: {line.strip()!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("no violation count in the routing log")
    return counts[-1]


def worst_slacks(text):
    """Setup and hold slack (ns) printed by flow/slack.tcl, each exactly once."""
    values = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != "khc_slack":
            continue
        if len(parts) != 3 or parts[1] not in ("setup", "hold"):
            raise ReportError(f"unparsed slack line: {line!r}")
        if parts[1] in values:
            raise ReportError(f"{parts[1]} slack printed twice")
        try:
            value = float(parts[2])
        except ValueError:
            raise ReportError(f"{parts[1]} slack {parts[2]!r} is not a number") from None
        # OpenSTA reports a huge slack where no path is constrained
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise ReportError(f"{parts[1]} slack {parts[2]}: no constrained path")
        values[parts[1]] = value
    for check in ("setup", "hold"):
        if check not in values:
            raise ReportError(f"no {check} slack")
    return values["setup"], values["hold"]


def run(command, log, env=None):
    """Run a command into a log, echo its stage lines, fail on a non-zero exit."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=WORK, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, env=env)
        for line in process.stdout:
            handle.write(line)
            if line.startswith("Running ") or line.startswith("[ERROR") or line.startswith("Error"):
                print("flow: " + line.rstrip(), flush=True)
        process.wait()
    if process.returncode != 0:
        raise ReportError(f"{command[0]} exited with {process.returncode}, see {os.path.relpath(log, ROOT)}")
    with open(log) as handle:
        return handle.read()


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    try:
        if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
            raise ReportError("FLOW_HOME does not name the OpenROAD flow")

        # run the stock flow from synthesis to the final report, in a clean
        # folder; its `make lvs` fails as installed and is not run
        shutil.rmtree(WORK, ignore_errors=True)
        os.makedirs(WORK)
        print("flow: make in build/flow", flush=True)
        run(["make", "-C", flow_home, "DESIGN_CONFIG=" + os.path.join(ROOT, "flow", "config.mk"),
             "WORK_HOME=" + WORK, "KHC_ROOT=" + ROOT, "finish"],
            os.path.join(WORK, "make.log"))

        # read the router's last violation count
        with open(os.path.join(WORK, "logs", STAGES, "5_2_route.log")) as handle:
            violations = route_violations(handle.read())

        # time the routed block at each corner alone, with the derate
        results = os.path.join(WORK, "results", STAGES)
        slacks = {}
        for corner, lib in CORNER_LIBS.items():
            env = dict(os.environ,
                       KHC_LIB=os.path.join(flow_home, "platforms", "ihp-sg13g2", "lib", lib),
                       KHC_ODB=os.path.join(results, "6_final.odb"),
                       KHC_SDC=os.path.join(ROOT, "flow", "constraint.sdc"),
                       KHC_SPEF=os.path.join(results, "6_final.spef"))
            print(f"flow: slack at the {corner} corner", flush=True)
            text = run(["openroad", "-no_init", "-no_splash", "-exit",
                        os.path.join(ROOT, "flow", "slack.tcl")],
                       os.path.join(WORK, f"slack_{corner}.log"), env)
            slacks[corner] = worst_slacks(text)
    except (ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_slow_ns = {slacks['slow'][0]:.4f}")
    print(f"setup_slack_fast_ns = {slacks['fast'][0]:.4f}")
    print(f"hold_slack_slow_ns = {slacks['slow'][1]:.4f}")
    print(f"hold_slack_fast_ns = {slacks['fast'][1]:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
