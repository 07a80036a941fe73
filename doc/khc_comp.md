# khc_comp, the calibration comparator

khc_comp tells the calibration logic whether the open OTA's output VG has
risen or fallen since the OTA was released from its balanced state. It is an
auto-zeroed preamplifier followed by a StrongARM latch and an SR latch. While
BAL is high the OTA holds VG at its balanced level near VG0, and the
preamplifier's two outputs are stored on coupling capacitors whose far plates
are held at a local level VB. When BAL falls the far plates are released, so
the latch sees the preamplifier's gain times the move of VG against VG0 since
that moment. The balance level of the OTA, the level of VG0 and the
preamplifier's own offset are all stored and cancel. The latch's offset is
divided by the preamplifier's gain (5 to 9 over the corners).

The comparator decides on the rising edge of its clock, 2 us after BAL falls,
and the SR latch holds the answer until the next decision. Its preamplifier
is biased only while CAL is high, so it draws nothing in run mode.

## Ports

| port | direction | meaning |
|---|---|---|
| INP | in | VG, the OTA's output (pass gate, about 3.5 pF) |
| INN | in | VG0 from khc_bias (2 pF) |
| CK | in | rising edge: decide; low: latch reset |
| AZ | in | high: store the preamplifier's outputs (the OTA's BAL) |
| EN | in | high: preamplifier biased (CAL) |
| OUT | out | 1 when VG has risen against VG0 since AZ fell |
| VDD, VSS | supply | |

## Preamplifier

The preamplifier is a 40/1 um PMOS pair on an 8 uA tail, with 75 kohm rhigh
loads (two 150 kohm in parallel) and 0.5 pF from each output to VSS. Its
outputs must settle within the 1 us of AZ, because whatever is left of a
move of VG at the start of AZ goes on into the stored plates after the
release and adds to the 1 mV that the latch must read. The figures below are
from benches/blocks/khc_comp_az.sp (schematic, VG0 of each corner), where VG
jumps by 99 mV as AZ rises (stored -49 mV, then +50 mV):

| corner | gain | output level | OP - OM jump | left after 1 us |
|---|---|---|---|---|
| tt | 6.8 | 0.28 V | 486 mV | 0.002 mV |
| ss_hot | 4.9 | 0.23 V | 371 mV | 0.007 mV |
| ss_cold | 7.6 | 0.22 V | 419 mV | 0.17 mV |
| ff_hot | 5.5 | 0.33 V | 381 mV | below 0.001 mV |
| ff_cold | 9.0 | 0.33 V | 606 mV | below 0.001 mV |
| ss_cold_bcs | 6.5 | 0.21 V | 386 mV | below 0.001 mV |
| ff_hot_lowv_wcs | 5.3 | 0.27 V | 372 mV | 0.002 mV |
| ss_hot_bcs | 4.1 | 0.21 V | 325 mV | below 0.001 mV |
| ff_cold_wcs | 10.6 | 0.35 V | 646 mV | 0.08 mV |
| tt, wcs, 1.2 V, -40 C | 9.3 | 0.29 V | 541 mV | 0.18 mV |

The outputs settle with about 80 ns at tt and 130 ns where the loads are
cold at wcs. With the first cut's 150 kohm loads and 4 uA tail the same run
left 7.6 mV at ss_cold, 4.3 mV at ff_cold_wcs and 9.4 mV at tt with wcs
passives at -40 C, against a read of 4-10 mV (the gain times 1 mV).

## Latch

The StrongARM latch (khc_comp_latch) has a 4/0.5 um PMOS input pair whose
gates are the stored plates, so it works at VB, 0.32-0.37 V over the
corners. Its tail is a clock switch followed by a 2/0.5 um PMOS on the
preamplifier's bias line VBP, which passes about 6 uA at tt until the latch
has decided. The pair's overdrive is then set by that current rather than
by VDD - VB, and the gain it gives the input before the cross-coupled pairs
regenerate keeps their mismatch small at the input. A tail switched
straight to VDD runs the pair at VSG = VDD - VB, about 1.0 V at ff_hot,
where that gain is low.

The latch's own offset is from benches/blocks/khc_comp_latch_os.sp
(khc_comp_latch alone with its inputs from ideal sources near VB of each
corner, seeds 1-20, schematic). The last column is the same latch with its
tail switched straight to VDD, as it was before:

| corner | input level | sigma, 6 uA tail | sigma, tail at VDD |
|---|---|---|---|
| tt | 0.336 V | 2.39 mV | 5.73 mV |
| ss_hot | 0.326 V | 2.48 mV | 4.86 mV |
| ss_cold | 0.374 V | 2.19 mV | 3.65 mV |
| ff_hot | 0.321 V | 2.78 mV | 8.02 mV |

With the tail at VDD the offset at ff_hot fell to 5.56, 3.99 and
3.58 mV with the inputs raised to 0.5, 0.7 and 0.85 V, so it was set by
the pair's overdrive rather than by the latch's sizes. Divided by the
preamplifier's gain (6.8 at tt, 5.5 at ff_hot), the latch's offset accounts
for most of what khc_comp_os.sp leaves after the auto-zero.

## Performance

Decisions, CK to OUT, kickback and supply current are from
benches/blocks/khc_comp_tr.sp (schematic), with vcm set to the VG0 of each
corner (khc_bias_dc.sp). Every run decided all nine decisions right, on both
reads. CK to OUT is given for OUT falling and rising, the kickback as its
lowest and highest value in mV, and the VDD current with EN high and
clocked.

| corner | VG0, V | wrong reads | CK to OUT, ns | kickback into VG, mV | kickback into VG0, mV | VDD current, uA |
|---|---|---|---|---|---|---|
| tt | 0.265 | 0 | 4.32 / 4.42 | -0.046 / +0.040 | -0.194 / +0.130 | 9.75 |
| ss_hot | 0.249 | 0 | 5.45 / 5.63 | -0.038 / +0.035 | -0.138 / +0.142 | 7.75 |
| ss_cold | 0.394 | 0 | 7.78 / 8.23 | -0.033 / +0.024 | -0.103 / +0.191 | 5.65 |
| ff_hot | 0.127 | 0 | 2.54 / 2.62 | -0.052 / +0.062 | -0.315 / +0.113 | 18.36 |
| ff_cold | 0.276 | 0 | 3.31 / 3.39 | -0.050 / +0.046 | -0.281 / +0.081 | 13.27 |
| ss_cold_bcs | 0.394 | 0 | 5.55 / 5.78 | -0.040 / +0.032 | -0.117 / +0.226 | 8.57 |
| ff_hot_lowv_wcs | 0.127 | 0 | 4.13 / 4.25 | -0.036 / +0.038 | -0.199 / +0.069 | 9.00 |
| ss_hot_bcs | 0.249 | 0 | 4.10 / 4.15 | -0.049 / +0.046 | -0.153 / +0.193 | 13.23 |
| ff_cold_wcs | 0.276 | 0 | 4.79 / 4.96 | -0.041 / +0.046 | -0.249 / +0.087 | 8.42 |
| tt, wcs, 1.2 V, -40 C | 0.331 | 0 | 5.81 / 6.05 | -0.038 / +0.030 | -0.170 / +0.104 | 6.87 |

CK to OUT is set by the latch's 6 uA tail (0.38-1.46 ns with the tail at
VDD), and the logic reads CMP 1 us after CK rises.

The first cut drew 6.70 uA at tt, 5.31 uA at ss_hot, 3.67 uA at ss_cold,
12.6 uA at ff_hot and 9.16 uA at ff_cold in the same deck and corners, so
the doubled tail costs 1.7-5.8 uA while CAL is high. It read 4 decisions
wrong at ss_cold, ff_cold_wcs and tt with wcs passives at -40 C.

With EN low the block draws 80 nA at ff_hot, 1.2 nA at ff_cold_wcs and
0.20 nA at tt with wcs passives at -40 C. Note that in the other runs the
deck's operating point leaves the SR latch at its balance point, Q = QB,
and the latch then draws 4-113 uA until EN rises or, at ss_cold,
ss_cold_bcs and ss_hot_bcs, until the first decision. That is the start of
the simulation, not a state that the circuit holds. It is also why the
current while CAL is high reads 0.3-1.6 uA above the figures with the tail
at VDD at those three corners. After the first decision the run at ss_hot_bcs draws
11.65 uA, as before.

Other figures:

| figure | value | run |
|---|---|---|
| offset after the auto-zero, sigma (n - 1) | 0.37 mV (tt), 0.55 mV (ss_hot), 0.52 mV (ff_hot), 0.56 mV (ff_hot, VG0 = 0.127 V) | khc_comp_os.sp, mos_*_mismatch, seeds 1-20 |
| offset after the auto-zero, mean / largest | -0.03 / 0.76 mV (tt), -0.07 / 1.17 mV (ss_hot), -0.03 / 0.93 mV (ff_hot), -0.02 / 1.00 mV (ff_hot, VG0 = 0.127 V) | same runs |
| preamplifier offset before the auto-zero, sigma | 0.40 mV (tt) | same runs |
| decisions on 1 mV ramps, VG0 0.127-0.45 V, VG behind 1 Mohm | all right at tt and ff_hot | khc_comp_kick.sp |
| kickback in the 100 ns after CK, lowest and highest, VG behind 1 Mohm | -0.05 / +0.04 mV (tt), -0.06 / +0.06 mV (ff_hot) | khc_comp_kick.sp |
| the same, VG0 | -0.08 / +0.07 mV (tt), -0.10 / +0.10 mV (ff_hot) | khc_comp_kick.sp |

The kickback comes after the decision (the preamplifier's inputs never
switch), and VG0 has the whole BAL phase of 1 us to recover before the next
store.

khc_comp_kick.sp holds AZ low with EN high at its start, so the storage
plates float in its operating point. At ss_cold that solution put 2-26 nA
into INP at VG0 = 0.45 V, and VG, behind 1 Mohm and 3.5 pF, was still
17 mV low at the release and moving by several mV through the ramp, so
both decisions of that case came out 1. With AZ high from the start, as
khc_cal holds BAL from reset, the same case decided right. The cases at
VG0 of 0.127-0.39 V decided right at ss_cold.

## Decision error

The error of one decision, referred to the OTA's input, is the comparator's
offset divided by the OTA's gain G from the release to the clock, plus what
moves VG at a zero residual. G is given in mV of VG per trim LSB of residual,
from khc_comp_decision.sp (nominal runs, 2 us after the release):

| corner | G, mV per LSB | move at zero residual |
|---|---|---|
| tt | 12.8 | +0.23 mV (+0.018 LSB) |
| ss_hot | 13.2 | +0.13 mV (+0.010 LSB) |
| ss_cold | 16.7 | +0.01 mV (+0.000 LSB) |
| ff_cold | 12.7 | +0.54 mV (+0.042 LSB) |
| ff_hot | 10.0 | +1.31 mV (+0.131 LSB) |

Four sigma of the offset after the auto-zero plus its mean and the move is
(khc_comp_os.sp, mos_*_mismatch, seeds 1-20, schematic):

| corner | offset used | sum |
|---|---|---|
| tt | tt's, 0.37 mV sigma, -0.03 mV mean | 0.14 LSB |
| ss_hot | ss_hot's, 0.55 mV sigma, -0.07 mV mean | 0.18 LSB |
| ff_hot | tt's | 0.28 LSB |
| ff_hot | ff_hot's, 0.52 mV sigma, -0.03 mV mean | 0.34 LSB |
| ff_hot | ff_hot's at VG0 = 0.127 V, 0.56 mV sigma, -0.02 mV mean | 0.36 LSB |

The goal is half an LSB, and it is met at the three corners with each
corner's own offset. The last row uses ff_hot's own VG0 in place of the
deck's 0.35 V. With the latch's tail switched to VDD the same deck gave
0.63 mV at tt, 0.78 mV at ss_hot and 1.19 mV at ff_hot (1.26 mV at
VG0 = 0.127 V), a sum of 0.61 LSB (0.64 LSB) at ff_hot, and two larger
latches did not lower it (doc/failures.md).

The budget was first drawn up with G = 24.9 mV per LSB at ff_hot. The
decision deck gives the same G with either cut of the comparator at tt and
ss_hot, so the fall to 10.0 comes from the OTA as it is now. The offset was
not run at ss_cold or ff_cold, and noise at the decision is not in the sum.
The capacitors and resistors carry no mismatch in these runs.

Note that khc_comp_os.sp runs a transient again with a finer step when it
stops early, which happened once in 240 transients at ss_hot. A run without
that retry took the stopped transient as a decision of 0 and gave 0.69 mV
sigma there.

## Calibration results

The calib bench (benches/calib.sp, schematic unless stated, khc_cal in
d_cosim, the signoff deck of each corner and mismatch seed run one at a
time) gives the coil current at code 0 after the calibration (i0_ua, limit
78 uA) and the cycles to DONE (limit 40):

| corner | samples | i0_ua | cal_cycles |
|---|---|---|---|
| tt | nominal | 7.1 | 34 |
| ss_cold | nominal | 8.1 | 34 |
| tt | nominal, 4 | 12.1, 26.0 | 34 |
| ss_hot | 1, 2 | 7.5, 16.1 | 34 |
| ss_cold | 1 | 5.2 | 34 |
| ff_cold | 1-6 | 12.8, 2.3, 10.0, 38.0, 1.8, 10.3 | 34 |
| ff_hot | 1-6 | 35.1, 29.0, 49.0, 26.2, 43.5, 34.8 | 34 |
| ff_hot | 1-6 | 45.6, 19.7, 20.5, 12.5, 13.0, 34.2 | 34 |

The last row is on the present comparator with the drawn core's extraction,
from `signoff sim signoff/khucoilbias.toml calib --corner ff_hot` (trim
words 75, 67, 80, 3, 6 and 0). The first two rows are on the comparator with
the present preamplifier (75 kohm loads, 8 uA tail) and the latch's tail at
VDD, from `signoff sim signoff/khucoilbias.toml calib --samples 0`, both
with trim word 0. The other rows are on the first cut of the preamplifier
(150 kohm, 4 uA). Of those, ff_cold samples 2 and 3 ran without the 0.5 pF
output capacitors, and the other runs but ss_cold 1, ss_hot 2, ff_cold 1
and ff_hot 3 ran before the switches were kept closed in run mode. The four
that were run again on the last of those cuts gave the same figures.

At ff_hot the OTA's trim LSB is about 100 uV, against 36.6 uV at tt, so
that corner's residual is set by the trim step rather than the comparator.
