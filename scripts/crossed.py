"""crossed.py -- block decks at the crossed corners, outside CI.

The locked corners pair slow transistors with slow passives and fast with
fast. Here each block's shortest deck in benches/blocks/ runs once at the
crossings that the specification's ranges also allow: slow and cold with
fast passives, fast and hot at the low supply with slow passives, and the
other two crossings of passives against transistors. Every printed figure
and every failure (ngspice error, failed measure, missing figure) goes to
runs/crossed.txt. Run by `make crossed`; exits non-zero if any run failed.
"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CROSSINGS = [
    # name, transistors, passives, VDD, temperature, bridge supply
    ("ss_cold_bcs", "ss", "bcs", 1.08, -40, 0.10),
    ("ff_hot_lowv_wcs", "ff", "wcs", 1.08, 105, 0.10),
    ("ss_hot_bcs", "ss", "bcs", 1.08, 105, 0.10),
    ("ff_cold_wcs", "ff", "wcs", 1.32, -40, 0.14),
]

# the shortest deck of each block
DECKS = [
    "benches/blocks/khc_bias_dc.sp",
    "benches/blocks/khc_dac_dc.sp",
    "benches/blocks/khc_ota_ac.sp",
    "benches/blocks/khc_ota_loop.sp",
    "benches/blocks/khc_hbridge_dc.sp",
    "benches/blocks/khc_comp_tr.sp",
]

ERROR_RE = re.compile(r"(^|[^a-z_])error|failed!|aborted|too small", re.I)
FIGURE_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class DeckError(Exception):
    """A deck that cannot be moved to a crossing."""


def at_crossing(text, process, passives, vdd, temp, vbr):
    """The deck's text with its model sections, temperature and supplies
    moved to one crossing. Fails on a deck that lacks any of them."""
    out, seen = [], set()
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".lib "):
            new = re.sub(r"\bmos_tt\b", f"mos_{process}", line)
            if new != line:
                seen.add("transistor model")
            new = re.sub(r"\bres_typ\b", f"res_{passives}", new)
            new = re.sub(r"\bcap_typ\b", f"cap_{passives}", new)
            line = re.sub(r"\bdio_tt\b", f"dio_{process}", new)
        elif low.startswith(".temp"):
            line = f".temp {temp}"
            seen.add("temp")
        elif low.startswith(".param"):
            new = re.sub(r"\bvdd=[-+0-9.eE]+", f"vdd={vdd}", line)
            if new != line:
                seen.add("vdd")
            line = re.sub(r"\bvbr=[-+0-9.eE]+", f"vbr={vbr}", new)
        out.append(line)
    missing = {"transistor model", "temp", "vdd"} - seen
    if missing:
        raise DeckError(f"deck has no {', '.join(sorted(missing))} line to move")
    return "\n".join(out) + "\n"


def figures(log):
    """The `name = number` lines of a log, in order."""
    found = []
    for line in log.splitlines():
        m = FIGURE_RE.match(line)
        if m:
            found.append((m.group(1), float(m.group(2))))
    return found


def run_one(deck, crossing):
    name, process, passives, vdd, temp, vbr = crossing
    block = os.path.splitext(os.path.basename(deck))[0]
    folder = os.path.join(ROOT, "build", "crossed", name)
    with open(os.path.join(ROOT, deck)) as fh:
        text = at_crossing(fh.read(), process, passives, vdd, temp, vbr)
    path = os.path.join(folder, f"{block}.sp")
    with open(path, "w") as fh:
        fh.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", f"{block}.sp"], cwd=folder, env=env,
                       capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(folder, f"{block}.log"), "w") as fh:
        fh.write(log)
    found = figures(log)
    bad = [ln for ln in log.splitlines() if ERROR_RE.search(ln)]
    if r.returncode != 0:
        status = f"FAILED (exit {r.returncode})"
    elif bad:
        status = f"FAILED ({bad[0].strip()[:80]})"
    elif not found:
        status = "FAILED (no figure printed)"
    else:
        status = "ok"
    return name, block, status, found


def main():
    jobs = int(os.environ.get("JOBS", "4"))
    for crossing in CROSSINGS:
        folder = os.path.join(ROOT, "build", "crossed", crossing[0])
        os.makedirs(folder, exist_ok=True)
        shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                                 "ngspice", ".spiceinit"), folder)
        for sub in ("design", "benches"):
            link = os.path.join(folder, sub)
            if not os.path.islink(link):
                os.symlink(os.path.join(ROOT, sub), link)
    tasks = [(d, c) for c in CROSSINGS for d in DECKS]
    print(f"crossed: {len(tasks)} runs, {jobs} at a time", flush=True)
    results = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for res in pool.map(lambda t: run_one(*t), tasks):
            print(f"  {res[0]} {res[1]}: {res[2]}", flush=True)
            results.append(res)
    os.makedirs(os.path.join(ROOT, "runs"), exist_ok=True)
    failed = 0
    with open(os.path.join(ROOT, "runs", "crossed.txt"), "w") as fh:
        fh.write("# block decks at the crossed corners (scripts/crossed.py, schematic)\n")
        for c in CROSSINGS:
            fh.write(f"# {c[0]}: mos_{c[1]}, res/cap {c[2]}, VDD {c[3]} V, "
                     f"{c[4]} C, VBR {c[5]} V\n")
        for name, block, status, found in results:
            failed += status != "ok"
            fh.write(f"{name} {block} {status}\n")
            for fig, value in found:
                fh.write(f"    {fig} = {value:.6g}\n")
    print(f"crossed: {len(results) - failed} ok, {failed} failed; runs/crossed.txt")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
