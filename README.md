# khucoilbias

A bidirectional DC coil-current regulator on IHP SG13G2 (1.2 V devices) for an
NV-diamond magnetometer chip: it drives up to ±20 mA, in steps of 78.8 uA (8-bit
magnitude and a sign), into a 1 Ω / 10 uH bias coil from a 100–140 mV bridge
supply, so that the NV resonance sits on the chip's fixed microwave tone.
The coil current is sensed by a triode replica: a replica NMOS and a sense
NMOS, 1 : 200 in width, both with their gates at VDD and biased in triode; an
OTA drives the pass device in series with the sense device until the sense
drain equals the replica drain, so the coil current is 200 times the DAC's.
At every power-up a successive-approximation search on a 7-bit current trim
nulls the OTA's offset.

The limits that the design is held to are in `signoff/khucoilbias.limits.toml`
(with the corners in `signoff/corners.toml`), copied unchanged from the
specification; the project's own rows for its design review are in
`signoff/khc_review.toml` and those of the drawn core in
`signoff/khc_core.toml`.

## Block diagram

```
 IBIAS 10 uA ─► khc_bias ──► DAC, OTA bias; VG0; BIAS_OK
 CODE[7:0] ─► kit cells (forced to 0 in CAL) ─► khc_dac (PMOS, 0..100.5 uA) ─► VR
                                  khc_core: khc_sense + khc_ota (drawn)
        VDD ─┤ M3 replica, 1/200 (triode)  VR ──► + khc_ota (trim[6:0], CAL, BAL, HALF) ─► VG
                                           VS ──► −                                      │
 VBR ─► khc_hbridge: HA,HB (VBR→COILA/B)  LA,LB (COILA/B→FOOT) ── coil (off chip)         │
                     FOOT ─► M5 pass (gate VG) ─► M4 sense, 200 × M3 (gate VDD) ─► VSS
 SIGN, RUN ─► khc_hbridge (make-before-break, clamps to VBR, FOOT held in freewheel)
 CLK, RST_N ─► khc_cal (rtl/khc_cal.sv) ─► TRIM[6:0], CAL, HALF, BAL, CMPCK, DONE, TRIMSAT
               khc_comp (auto-zeroed preamplifier + StrongARM: VG against VG0) ─► CMP ─► khc_cal
```

| file | block |
|---|---|
| `design/khc_bias.spice` | IBIAS mirrors, VG0 (a pass-device replica at half a coil LSB), BIAS_OK |
| `design/khc_dac.spice` | 8-bit binary-weighted PMOS current-steering DAC, unit 394 nA |
| `design/khc_sense.spice` | replica M3, sense M4 (N = 200), pass M5, Kelvin taps |
| `design/khc_ota.spice` | two-stage Miller OTA, PMOS input, 7-bit trim with the half-LSB cell, CAL and BAL states, coil-current limiter |
| `design/khc_core.spice` | khc_sense + khc_ota, the drawn block |
| `design/khc_hbridge.spice` | all-NMOS H-bridge, make-before-break drivers, clamps to VBR |
| `design/khc_comp.spice` | auto-zeroed preamplifier, StrongARM latch and SR latch (`doc/khc_comp.md`) |
| `design/khc_analog.spice` | the level above the leaves, with estimated wire loads and kit standard cells at the digital boundary |
| `rtl/khc_cal.sv` | start-up calibration logic (SystemVerilog) |
| `model/khc_model.sv` | the real-number model of the regulator (SystemVerilog) |
| `flow/` | the calibration logic through the kit's stock OpenROAD flow (`make flow`) |
| `tests/logic/` | the calibration logic's self-checking bench around the model and its reset test (Icarus) |
| `layout/khc_core.py` | the drawn core: one KLayout script placing the kit's PCells (`make layout`) |
| `benches/*.sp` | one plain ngspice deck per row of the specification; `benches/review/` the design review's runs; `benches/core/` the drawn core's deck; `benches/model/` the model bench's decks and driver; `benches/blocks/` block decks |
| `benches/meas/` | the measurements that post-process the decks' waveforms |
| `signoff/` | the sign-off configurations, the locked limits and `pending` |
| `doc/` | the datasheet (`datasheet.md`), the design review (`design_review.rst`), the design failures (`failures.md`), the comparator's sheet and the plots |
| `scripts/` | the demo, the datasheet's plots and tables, the area estimate of the blocks not drawn, the merge of the core netlist's fingers and CI's bench times |

## Results

The datasheet (`doc/datasheet.md`) is the user guide of the IP: its pins,
its operation, every row of the specification and of the design review with
its least, typical and greatest figure and the run that made it, the area
of each block and what you must provide around it. The table below is its
short form, from the whole CI run of commit 1b6be2a (`signoff run` on each
configuration in `signoff/`): typical is tt with nominal devices (the median
of the tt samples where the row runs samples only), the range is over the
five corners and the mismatch samples that each row runs. The regulator's
benches simulate the drawn core's capacitance extraction and the other
blocks' schematics with estimated wire loads.

| row (limit) | typical (tt) | over the corners | bench |
|---|---|---|---|
| coil current at code +255 / -255, VBR 100 mV (>= 19.5 mA) | 20.03 mA | 19.61-20.22 mA (50 runs) | fullscale |
| coil-current noise 1 Hz-30 kHz at code 255 (<= 39 uA rms) | 12.3 uA rms | 7.8-14.9 uA rms (.noise estimate) | noise |
| coil current at code 0 after trim (<= 78 uA) | 12.1 uA | 0.8-81.4 uA (30 runs; not met at ss_cold, sample 5) | calib |
| calibration done (<= 40 cycles) | 34 cycles | 34 cycles | calib |
| loop phase margin at code 1 / 255 (>= 55 deg) | 90.1 / 74.9 deg | 90.0-94.1 / 74.9-86.6 deg | loop |
| coil-current change at code 255, VBR 100 -> 140 mV (< 39 uA) | 0.09 uA | 0.08-2.75 uA | linereg |
| settling from code -255 to +255 (78 uA in 80 us) | 16.8 us | 11.9-42.0 us | settle |
| current from the 1.2 V supply at code 255 (<= 650 uA) | 365.8 uA | tt only | power |
| worst DNL, codes 1-255 (<= 0.5 LSB); gain error (<= 2 %) | 0.001 LSB; 0.48 % | 0.0004-0.046 LSB | sweep |
| model against transistors at code 255 (<= 1 %) | 0.002 % | 0.0003-0.027 % | model |
| model INL with mismatch (stretch, <= 1 LSB) | 0.09 LSB | 0.04-0.14 LSB (10 samples) | model |
| logic bench failures / checks; unknown bits after reset | 0 / 33744; 0 | | logic |
| flow: setup slack slow / fast, hold slack slow / fast; route violations | 798.6 / 799.1 ns, 0.38 / 0.13 ns; 0 | | flow |

Every row of the specification but one is met in that run: the calibration
leaves 81.4 uA at ss_cold, mismatch sample 5, against 78 uA
(`signoff/pending`, `doc/failures.md`). The design review's rows are met
but one, the balance loop's phase margin at ss_cold (33.9 deg
against 45), which stands in `signoff/pending` with its three attempts
(`doc/failures.md`). The drawn core (`layout/khc_core.py`, 0.359 mm2,
`doc/img/khc_core_layout.png`) passes the kit's DRC and LVS in `signoff run
signoff/khc_core.toml`. That DRC does not report breaches of two of the
kit's layout rules, TM2.bR (5 um between TopMetal2 lines wider than 5 um
over a run of more than 50 um) and LU.b (every part of N+Activ in the
substrate within 20 um of a tie) (`doc/failures.md`). The layout script
keeps both by construction: the combs' columns stand 5 um apart, and every
NMOS longer than 20 um with its source on VSS has a tie along its edge. No
check in CI reads these two rules. On its rc extraction the coil current is
199.62 times the replica's at ff_cold (-0.190 % from N = 200,
benches/core/ratio.sp, the same run). The design review's runs
(`signoff/khc_review.toml`, `doc/design_review.rst`) and their figures are
in the datasheet.

## The real-number model

`model/khc_model.sv` is a SystemVerilog real-number model of the regulator
with the ports of the analog boundary. The model bench (`model` in
`signoff/khucoilbias.toml`) takes its parameters from block runs of the
transistors at each corner and compares it with the whole regulator at
codes +-255, +-1 and +-4 and, at tt, with the transistors' one-LSB steps.
The datasheet's section "Real-number model" gives its equations, its
parameters and where each comes from, and its figures; the records too long
for CI are in `runs/`.

## Tools

- `signoff`, the project's sign-off command, installed on the machine. The
  project needs it: `signoff run signoff/NAME.toml` judges each configuration,
  and only a last line reading `SIGNOFF PASS` is signed off (`SIGNOFF OPEN`
  means that all that failed is on the pending list).
- ngspice 45 with XSPICE d_cosim (its headers for the logic's shim),
  Verilator, Icarus Verilog; KLayout with the kit's PCells; the IHP SG13G2 kit under
  `$PDK_ROOT` (`ihp-sg13g2`, with its compiled OSDI models).
- OpenROAD, Yosys and the OpenROAD flow scripts under `$FLOW_HOME` (platform
  ihp-sg13g2) for the logic's flow; the flow's own `make lvs` fails as
  installed and is not used.
- Python 3 with numpy, matplotlib and pytest (`.ci/run` installs them).

## Use

The regulator at typical, a code sweep and a reversal into the coil model,
with a plot (`doc/img/demo_tt.png`). It builds the logic models and the
drawn core's netlist first, which takes about half a minute:

    make demo

The datasheet's curves at typical in `doc/img/` (the code sweep, the noise
spectrum, the loop gain, the reversal, the calibration, the one-LSB steps
of the model bench and the layout), one bench after another on one core:

    make plots

After a whole run of `signoff run` on each configuration (as CI makes it),
the datasheet's tables of figures are written from what the runs left in
`build/signoff/`:

    python3 scripts/datasheet_table.py --run "the whole CI run of commit 1234567"

The drawn core, its GDS in `build/layout/` and its picture
(`doc/img/khc_core_layout.png`):

    make layout layout-picture

The netlist of the drawn core that the regulator's benches simulate
(`build/core/khc_core.spice`, CI builds it):

    make core-netlist

The project's own tests:

    make test

The calibration logic's bench and reset test, and its flow through
OpenROAD with the slack at the slow and fast corners:

    make logic
    make flow

Longer runs, outside CI, each recording its figures and failures in
`runs/`: `make blocks` runs every block deck in `benches/blocks/` at tt;
`make crossed` runs each block's shortest deck at the crossed corners (slow
transistors with fast passives and the reverse, fast and hot at the low
supply, `runs/crossed.txt`); `make calsweep` runs the calibration logic
with the model over every 0.01 LSB of offset (`runs/calsweep.txt`); `make
linearity`, `make noise-long` and `make model-corner-swap` are the model's
records (`runs/model_*.txt`).

CI (`.ci/run`) builds the logic models and the drawn core, runs `signoff run`
on each configuration in `signoff/`, runs `make test`, and prints
`signoff/pending`, the time each configuration took, its wall and CPU time
and, for each configuration, its five slowest runs and the time of each
bench. The last whole run, on a clean clone of commit 1b6be2a with an empty
HOME, took 25 minutes 36 seconds and 166.1 CPU-minutes on 8 cores and
exited 0: khc_core 103 s (SIGNOFF PASS), khc_review 265 s (SIGNOFF OPEN, the
balance loop's margin on the pending list; slowest runs r7 at ss_cold 210 s
and r7 at tt 178 s) and khucoilbias 1109 s (SIGNOFF OPEN, zero_after_trim
on the pending list, the three planted faults caught). In khucoilbias the
30 calib runs took 3882 s in all, the 50 fullscale runs 1519 s, the model
bench 625 s over its 15 runs, the five settle runs 579 s and the five code
sweeps 396 s.
