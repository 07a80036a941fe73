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

The specification is `../shared/specification.md` in the project's steering
folder; its limits are copied unchanged into `signoff/`.

## Block diagram

```
 IBIAS 10 uA ─► khc_bias ──► DAC, OTA bias; VG0; BIAS_OK
 CODE[7:0] ─► kit cells (forced to 0 in CAL) ─► khc_dac (PMOS, 0..100.5 uA) ─► VR
                                  khc_core: khc_sense + khc_ota
        VDD ─┤ M3 replica, 1/200 (triode)  VR ──► + khc_ota (trim[6:0], CAL, BAL, HALF) ─► VG
                                           VS ──► −                                      │
 VBR ─► khc_hbridge: HA,HB (VBR→COILA/B)  LA,LB (COILA/B→FOOT) ── coil (off chip)         │
                     FOOT ─► M5 pass (gate VG) ─► M4 sense, 200 × M3 (gate VDD) ─► VSS
 SIGN, RUN ─► khc_hbridge (make-before-break, clamps to VBR)
 CLK, RST_N ─► khc_cal (rtl/khc_cal.sv) ─► TRIM[6:0], CAL, HALF, BAL, CMPCK, DONE, TRIMSAT
               khc_comp (StrongARM: VG against VG0) ─► CMP ─► khc_cal
```

| file | block |
|---|---|
| `design/khc_bias.spice` | IBIAS mirrors, VG0 (a pass-device replica at half a coil LSB), BIAS_OK |
| `design/khc_dac.spice` | 8-bit binary-weighted PMOS current-steering DAC, unit 394 nA |
| `design/khc_sense.spice` | replica M3, sense M4 (N = 200), pass M5 |
| `design/khc_ota.spice` | two-stage Miller OTA, PMOS input, 7-bit trim with the half-LSB cell, CAL and BAL states |
| `design/khc_core.spice` | khc_sense + khc_ota (the block to be drawn) |
| `design/khc_hbridge.spice` | all-NMOS H-bridge, make-before-break drivers, clamps to VBR |
| `design/khc_comp.spice` | StrongARM comparator with SR latch |
| `design/khc_analog.spice` | the level above the leaves, with estimated wire loads and kit standard cells at the digital boundary |
| `rtl/khc_cal.sv` | start-up calibration logic (SystemVerilog) |
| `benches/*.sp` | one plain ngspice deck per row of the specification; `benches/review/` the design review's runs; `benches/blocks/` block decks |
| `benches/meas/` | the measurements that post-process the decks' waveforms |
| `signoff/` | the sign-off configurations, the locked limits and `pending` |

## Results

Figures at the typical corner (tt: 1.2 V, 27 C, VBR 120 mV unless the row
sets it), schematic netlist with estimated wire loads, nominal devices (no
mismatch), each from `signoff sim signoff/khucoilbias.toml BENCH --corner tt
--samples 0`. The mismatch samples and the other corners run in CI
(`signoff run`); what they miss is listed in `signoff/pending`.

| row (limit) | figure | bench |
|---|---|---|
| coil current at code +255 / -255, VBR 100 mV (>= 19.5 mA) | 20.10 / 20.10 mA, VG 0.639 V | fullscale |
| coil-current noise 1 Hz-30 kHz at code 255 (<= 39 uA rms) | 11.99 uA rms (.noise estimate) | noise |
| coil current at code 0 after trim, with code 4 (<= 78 uA) | 12.1 uA (code 0: 11.5 uA; code 4: 325.8 uA) | calib |
| calibration done (<= 40 cycles) | 34 cycles | calib |
| offset before trim (reported) | +5.7 uV | calib |
| loop phase margin at code 1 / 255 (>= 55 deg) | 90.2 / 75.4 deg | loop |
| coil-current change at code 255, VBR 100 -> 140 mV (< 39 uA) | 0.25 uA | linereg |
| settling from code -255 to +255 (78 uA in 80 us) | 15.8 us; peak 22.9 mA in the winding | settle |
| current from the 1.2 V supply at code 255 (<= 650 uA) | 317.1 uA | power |
| worst DNL, codes 1-255 (<= 0.5 LSB); gain error (<= 2 %) | 0.035 LSB (from bit weights; superposition 0.042 LSB off the simulated code 255); 0.52 % | sweep |

The design review's runs (`signoff/khc_review.toml`, `docs/review.md`) at tt:
pass device at code 255 gm 0.196 S, gds 0.175 S, beta 0.123 (r1); a residual
of -0.1 LSB after +1.9 LSB resolved by the comparator 2 us after the release
(r3); VBR stepped 0 -> 140 mV at code 255 peaks at 23.7 mA in the winding
(r8vbr).

With mismatch and over the corners (the whole `signoff run
signoff/khucoilbias.toml` made while building this version, schematic
netlist; the code sweep then was the slower sweep over every code, and the
figures of the bit-weight sweep at the other corners come from `signoff sim`)
the phase margins (75.4-97.6 deg), noise (8.9-17.2 uA rms), line
regulation (0.05-7.5 uA) and settling (10.7-35.2 us) hold at every corner;
full scale falls to 19.10 mA in one mismatch sample (the current limiter
trips early there) and the residual after the calibration reaches 222 uA in
another (the comparator's offset); the DNL estimate is refused at the two
hot corners. These rows, the parts not built yet (the real-number model,
the logic's bench and flow, the drawn core) and the design review's open
runs are listed in `signoff/pending`, with the best figure and what was
tried. The main curves are in `doc/img/` (made by `make demo`); the
datasheet is not written yet.

## Tools

- `signoff`, the project's sign-off command, installed on the machine. The
  project needs it: `signoff run signoff/NAME.toml` judges each configuration,
  and only a last line reading `SIGNOFF PASS` is signed off (`SIGNOFF OPEN`
  means that all that failed is on the pending list).
- ngspice 45 with XSPICE d_cosim and its `vlnggen` script, Verilator, Icarus
  Verilog; the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`, with its
  compiled OSDI models).
- Python 3 with numpy, matplotlib and pytest (`.ci/run` installs them).

## Use

The regulator at typical, a code sweep and a reversal into the coil model,
with a plot (`doc/img/demo_tt.png`):

    make demo

The project's own tests:

    make test

Longer runs, outside CI: `make blocks` runs every block deck in
`benches/blocks/` at tt; `make sweep-full CORNER=tt` sweeps every code and
records its figures in `runs/`.

CI (`.ci/run`) builds the logic models, runs `signoff run` on each
configuration in `signoff/`, runs `make test`, and prints `signoff/pending`
and the time each configuration took.
