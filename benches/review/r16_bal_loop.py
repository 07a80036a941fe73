"""Stability of khc_ota's balance loop: loop gain and step response.

A command bench of signoff/khc_review.toml. With CAL and BAL high the OTA's
output is held at VG0 by the balance transconductor: OUT, the gate of XMAA,
the pair's mirror, XSWA, Y1, the second stage, OUT. The loop is broken at
XMAA's gate, which loads OUT with a gate alone: in a copy of the netlist
that signoff hands over, XMAA's gate moves to a node OUTB, joined to OUT
by a source of 0 V DC and 1 V AC, so the operating point is the closed
loop's and T = -V(OUT) / V(OUTB). Where |T| is 45-60 dB (0.1-1 MHz) its
phase turns by up to a full turn, so the margin is read from the phase at
the crossover modulo 360 (khcmeas.phase_margin_wrapped), which holds only
if the closed loop is stable: a transient of the unbroken netlist shows
that it is. In it a bench-only source on the folding node X1 steps by 200
nA (about 0.3 mV of input offset) at 1 us and back at 3 us, a disturbance
at the loop's integrating node Y1, and VG must settle within 2 % of its
move before the end of each step's 2 us. The whole IP (khc_analog) runs
in the bench's rig with the logic's lines held as in the search (CAL, BAL
and HALF high, trim word 0). Prints the crossover and the phase margin
(r16_fc_hz, r16_pm_deg) and the worse step's overshoot and settling time
(r16_overshoot_pct, r16_settle_ns); exits non-zero when a simulation or a
figure fails. X1 is named as in the schematic, which the review's
configuration simulates.
"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "meas"))
import khcmeas as km  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# the whole IP in the bench's rig, with the logic's lines static
RIG = """.include {header}
.include {cells}
.include {stdcells}
.param ibias=10u
.include {root}/benches/rig.inc
.include {root}/benches/rig_static.inc
.include {root}/benches/rig_code.inc
.include {root}/benches/dut.inc
Vsg d_sign 0 0
"""

STEP_DECK = """r16 balance loop, disturbance steps at X1
{rig}Idis xdut.xa.xcore.xota.x1 0 pwl(0 0 1u 0 1.01u 200n 3u 200n 3.01u 0)
.options method=gear reltol=1e-5
.control
set num_threads=1
option gshunt=1e-12
alter vcal dc = {vdd}
alter vbal dc = {vdd}
alter vhalf dc = {vdd}
save v(xdut.xa.vg)
tran 2n 5u 0 2n
set wr_singlescale
wrdata r16_step.txt v(xdut.xa.vg)
.endc
.end
"""

LOOP_DECK = """r16 balance loop, broken at XMAA's gate
{rig}.options method=gear reltol=1e-4
.control
set num_threads=1
option gshunt=1e-12
alter vcal dc = {vdd}
alter vbal dc = {vdd}
alter vhalf dc = {vdd}
op
let vgx = v(xdut.xa.vg)
echo "r16_vg_v = $&vgx"
ac dec 40 1k 1g
let lg = -v(xdut.xa.vg)/v(xdut.xa.xcore.xota.outb)
set wr_singlescale
wrdata r16_loop.txt lg
.endc
.end
"""


def break_at_balance_input(netlist):
    """The netlist with XMAA's gate moved to OUTB and the test source added."""
    out, inside, done = [], False, False
    for line in netlist.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt khc_ota "):
            inside = True
        elif inside and low.startswith(".ends"):
            if not done:
                raise km.MeasureError("khc_ota has no XMAA")
            out.append("Vbrk OUTB OUT dc 0 ac 1")
            inside = False
        elif inside and re.match(r"xmaa\s", low):
            fields = line.split()
            if fields[2].upper() != "OUT":
                raise km.MeasureError(f"XMAA's gate is {fields[2]}, not OUT")
            fields[2] = "OUTB"
            line = " ".join(fields)
            done = True
        out.append(line)
    if not done:
        raise km.MeasureError("no subcircuit khc_ota in the netlist")
    return "\n".join(out) + "\n"


def simulate(run, name):
    """Run ngspice on NAME.sp in the run folder; its log, or an error."""
    env = dict(os.environ, PDK="ihp-sg13g2", ROOT=ROOT)
    # two files, because ngspice's notes on stderr can land inside a line of
    # its stdout when both share one
    with open(os.path.join(run, f"{name}.log"), "w") as log, \
            open(os.path.join(run, f"{name}.err"), "w") as err:
        rc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, env=env,
                            stdout=log, stderr=err).returncode
    with open(os.path.join(run, f"{name}.log")) as fh:
        text = fh.read()
    with open(os.path.join(run, f"{name}.err")) as fh:
        both = text + fh.read()
    if rc != 0 or re.search(r"(?im)^\s*error|singular|aborted|too small", both):
        raise km.MeasureError(f"ngspice failed, see {name}.log and {name}.err")
    return text


def main():
    run = os.environ.get("SIGNOFF_DIR", "")
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    vdd = os.environ.get("SIGNOFF_VDD", "")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    for name, value in (("SIGNOFF_DIR", run), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_VDD", vdd)):
        if not value:
            raise km.MeasureError(f"{name} is not set")

    shutil.copy(os.path.join(pdk, "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), run)
    stdcells = os.path.join(pdk, STDCELLS)

    print("r16: disturbance steps on the closed loop", flush=True)
    with open(os.path.join(run, "r16_step.sp"), "w") as fh:
        rig = RIG.format(header=header, cells=netlist, stdcells=stdcells, root=ROOT)
        fh.write(STEP_DECK.format(rig=rig, vdd=vdd))
    simulate(run, "r16_step")
    data = km.read_columns(os.path.join(run, "r16_step.txt"), 2)
    worst_over, worst_settle = 0.0, 0.0
    for t0 in (1e-6, 3e-6):
        over, ts, _ = km.step_response(data[:, 0], data[:, 1], t0, t0 + 2e-6,
                                       pre=0.2e-6, window=0.3e-6, band=0.02)
        worst_over, worst_settle = max(worst_over, over), max(worst_settle, ts)

    print("r16: breaking the loop at XMAA's gate, operating point and .ac", flush=True)
    with open(netlist) as fh:
        cells = break_at_balance_input(fh.read())
    with open(os.path.join(run, "cells_brk.spice"), "w") as fh:
        fh.write(cells)
    with open(os.path.join(run, "r16_loop.sp"), "w") as fh:
        rig = RIG.format(header=header, cells="cells_brk.spice", stdcells=stdcells, root=ROOT)
        fh.write(LOOP_DECK.format(rig=rig, vdd=vdd))
    text = simulate(run, "r16_loop")
    vg = re.search(r"^r16_vg_v = (\S+)", text, re.M)
    if not vg:
        raise km.MeasureError("r16_loop.log: no operating point")
    data = km.read_columns(os.path.join(run, "r16_loop.txt"), 3)
    pm, fc = km.phase_margin_wrapped(data[:, 0], data[:, 1] + 1j * data[:, 2])

    print(f"r16_vg_v = {float(vg.group(1)):.6g}")
    print(f"r16_fc_hz = {fc:.6g}")
    print(f"r16_pm_deg = {pm:.6g}")
    print(f"r16_overshoot_pct = {worst_over:.6g}")
    print(f"r16_settle_ns = {worst_settle * 1e9:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (km.MeasureError, OSError) as err:
        print(f"r16_bal_loop: {err}", file=sys.stderr)
        sys.exit(1)
