"""bench_times.py NAME -- the run time of each bench of a signoff run.

Reads the run folders that `signoff run signoff/NAME.toml` left in
build/signoff/NAME/ (one folder a bench, corner and sample, each with its
deck run.sp and its log run.log, or for a command bench its command line
command.log.cmd and its log command.log) and prints the five slowest runs
and the time that each bench took in all, from the files' modification
times: the deck or command line is written just before the run starts and
the log last written when it ends. A configuration with no run folder
fails.
"""

import os
import sys


def runs(top):
    """(bench, run folder, seconds) of every run below top."""
    found = []
    for folder, _, files in os.walk(top):
        for first, last in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
            if first in files and last in files:
                rel = os.path.relpath(folder, top).split(os.sep)
                bench = rel[1] if rel[0] == "spec" and len(rel) > 1 else rel[0]
                start = os.path.getmtime(os.path.join(folder, first))
                end = os.path.getmtime(os.path.join(folder, last))
                found.append((bench, os.path.relpath(folder, top), max(0.0, end - start)))
                break
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py NAME", file=sys.stderr)
        return 2
    top = os.path.join("build", "signoff", argv[1])
    found = runs(top)
    if not found:
        print(f"bench_times.py: no run folder under {top}", file=sys.stderr)
        return 1
    print(f"five slowest runs of {argv[1]}:")
    for bench, folder, sec in sorted(found, key=lambda r: -r[2])[:5]:
        print(f"  {sec:7.0f} s  {folder}")
    total = {}
    for bench, _, sec in found:
        n, s = total.get(bench, (0, 0.0))
        total[bench] = (n + 1, s + sec)
    print(f"time of each bench of {argv[1]} (runs, seconds summed over them):")
    for bench, (n, sec) in sorted(total.items(), key=lambda kv: -kv[1][1]):
        print(f"  {bench:12s} {n:3d} runs {sec:8.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
