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

## Performance

Decisions, CK to OUT, kickback and supply current are from
benches/blocks/khc_comp_tr.sp (schematic), with vcm set to the VG0 of each
corner (khc_bias_dc.sp). Every run decided all nine decisions right, on both
reads, and so did the same runs at the deck's own VG0 of 0.265 V. CK to OUT
is given for OUT falling and rising, the kickback as its lowest and highest
value in mV, and the VDD current with EN high and clocked.

| corner | VG0, V | wrong reads | CK to OUT, ns | kickback into VG, mV | kickback into VG0, mV | VDD current, uA |
|---|---|---|---|---|---|---|
| tt | 0.265 | 0 | 0.64 / 0.70 | -0.013 / +0.093 | -0.146 / +0.159 | 9.75 |
| ss_hot | 0.249 | 0 | 1.06 / 1.14 | -0.008 / +0.060 | -0.096 / +0.142 | 7.75 |
| ss_cold | 0.394 | 0 | 1.20 / 1.39 | -0.007 / +0.050 | -0.075 / +0.193 | 5.32 |
| ff_hot | 0.127 | 0 | 0.43 / 0.47 | -0.023 / +0.160 | -0.240 / +0.283 | 18.35 |
| ff_cold | 0.276 | 0 | 0.39 / 0.43 | -0.020 / +0.142 | -0.222 / +0.241 | 13.26 |
| ss_cold_bcs | 0.394 | 0 | 1.29 / 1.46 | -0.008 / +0.055 | -0.081 / +0.228 | 8.24 |
| ff_hot_lowv_wcs | 0.127 | 0 | 0.62 / 0.69 | -0.013 / +0.096 | -0.151 / +0.171 | 9.00 |
| ss_hot_bcs | 0.249 | 0 | 1.12 / 1.20 | -0.010 / +0.065 | -0.102 / +0.195 | 11.65 |
| ff_cold_wcs | 0.276 | 0 | 0.38 / 0.43 | -0.016 / +0.124 | -0.202 / +0.212 | 8.41 |
| tt, wcs, 1.2 V, -40 C | 0.331 | 0 | 0.61 / 0.69 | -0.011 / +0.084 | -0.134 / +0.142 | 6.87 |

The first cut drew 6.70 uA at tt, 5.31 uA at ss_hot, 3.67 uA at ss_cold,
12.6 uA at ff_hot and 9.16 uA at ff_cold in the same deck and corners, so
the doubled tail costs 1.7-5.8 uA while CAL is high. It read 4 decisions
wrong at ss_cold, ff_cold_wcs and tt with wcs passives at -40 C.

With EN low the block draws 0.76 nA at tt, 5.7 nA at ss_hot and 88 nA at
ff_hot. Note that in some runs (ff_cold_wcs and tt with wcs passives at
-40 C here, ff_cold and ff_hot_lowv_wcs with the first cut) the deck's
operating point leaves the SR latch at its balance point, Q = QB, and the
latch then draws 35-113 uA until the first decision. That is the start of
the simulation, not a state that the circuit holds.

Other figures:

| figure | value | run |
|---|---|---|
| offset after the auto-zero, sigma (n - 1) | 0.63 mV (tt), 0.78 mV (ss_hot), 1.19 mV (ff_hot) | khc_comp_os.sp, mos_*_mismatch, seeds 1-20 |
| offset after the auto-zero, mean / largest | +0.05 / 1.34 mV (tt), +0.07 / 1.89 mV (ss_hot), +0.004 / 2.30 mV (ff_hot) | same runs |
| preamplifier offset before the auto-zero, sigma | 0.40 mV (tt) | same runs |
| decisions on 1 mV ramps, VG0 0.127-0.45 V, VG behind 1 Mohm | all right at tt and ff_hot | khc_comp_kick.sp |
| kickback in the 100 ns after CK, VG behind 1 Mohm / VG0 | +0.10 / +0.16 mV (tt), +0.16 / +0.27 mV (ff_hot) | khc_comp_kick.sp |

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

Four sigma of the offset after the auto-zero plus its mean and the move is:

| corner | offset used | sum |
|---|---|---|
| tt | tt's, 0.63 mV sigma, +0.05 mV mean | 0.22 LSB |
| ss_hot | ss_hot's, 0.78 mV sigma, +0.07 mV mean | 0.25 LSB |
| ff_hot | tt's | 0.39 LSB |
| ff_hot | ff_hot's, 1.19 mV sigma, +0.004 mV mean | 0.61 LSB |
| ff_hot | ff_hot's at VG0 = 0.127 V, 1.26 mV sigma, +0.004 mV mean | 0.64 LSB |

The goal is half an LSB. It is met at tt and ss_hot. At ff_hot it is met
only with tt's offset, as the budget has been kept so far, and with ff_hot's
own offset the sum is 0.61 LSB, so ff_hot is open. With ff_hot's own VG0 of
0.127 V in place of the deck's 0.35 V, the same run gives 1.26 mV sigma
(+0.004 mV mean), and the sum is 0.64 LSB.

The offset at ff_hot was split by running khc_comp_os.sp (mos_ff_mismatch,
VG0 = 0.127 V, schematic) with mismatch on one group of devices at a time
(the kit's mm_ok instance parameter set to 0 on the others):

| mismatch on | seeds | sigma | mean |
|---|---|---|---|
| every device | 1-20 | 1.26 mV | +0.004 mV |
| StrongARM input pair XM1, XM2 | 1-20 | 0.82 mV | -0.12 mV |
| StrongARM cross-coupled pairs and resets (XM3-XM6, XR1-XR4, XMT) | 1-20 | 1.62 mV | -0.19 mV |
| cross-coupled pairs XM3-XM6 alone | 1-5 | 1.38 mV | -0.83 mV |
| resets XR1-XR4 alone | 1-5 | 0.19 mV | +0.27 mV |
| storage switches XS1, XS2 | 1-10 | 0.005 mV | -0.010 mV |

The storage switches' charge injection is negligible. The capacitors and
resistors carry no mismatch in these runs (cap_bcs, res_bcs), and the
preamplifier's own group was not run. Most of the offset comes from the
StrongARM, its cross-coupled pairs first and its input pair second, divided
by the preamplifier's gain of 5.5.

Two changes of the StrongARM's sizes were tried at ff_hot (same deck,
corner and VG0), and neither lowered the offset:

| StrongARM sizes | seeds | sigma | mean |
|---|---|---|---|
| present: XM1, XM2 4/0.5 um, XM3-XM6 1/0.13 um | 1-10 | 1.27 mV | -0.07 mV |
| XM1, XM2 8/1 um, XM3-XM6 2/0.5 um | 1-10 | 1.57 mV | +0.34 mV |
| present, same seeds as the row below | 1-7, 11-17 | 1.36 mV | |
| XM1, XM2 16/0.5 um, XM3-XM6 1/0.13 um | 1-7, 11-17 | 1.32 mV | +0.41 mV |

The netlist keeps the present sizes. After two attempts the sum at ff_hot
with its own offset is still above half an LSB, and the best figure is the
present design's, 0.61 LSB (VG0 = 0.35 V) or 0.64 LSB (VG0 = 0.127 V). The
offset did not follow the areas of the latch's devices, so a larger latch
is not the fix. Note that the latch's input pair sees VB, set near 0.35 V,
against VDD = 1.32 V at ff_hot, so it works at a large overdrive and a low
gm/ID there; that may set how much of the cross-coupled pairs' mismatch
reaches the input, but it was not simulated. The first cut gives the
same offset there (1.17 mV sigma, khc_comp_os.sp at ff_hot, seeds 1-20).
The budget was first drawn up with G = 24.9 mV per LSB at ff_hot. The
decision deck gives the same G with either cut of the comparator at tt and
ss_hot, so the fall to 10.0 comes from the OTA as it is now. The offset was
not run at ss_cold or ff_cold, and noise at the decision is not in the sum.

## Calibration results

The calib bench (benches/calib.sp, schematic, khc_cal in d_cosim, the
signoff deck of each corner and mismatch seed run one at a time) gives the
coil current at code 0 after the calibration (i0_ua, limit 78 uA) and the
cycles to DONE (limit 40):

| corner | samples | i0_ua | cal_cycles |
|---|---|---|---|
| tt | nominal | 7.1 | 34 |
| ss_cold | nominal | 8.1 | 34 |
| tt | nominal, 4 | 12.1, 26.0 | 34 |
| ss_hot | 1, 2 | 7.5, 16.1 | 34 |
| ss_cold | 1 | 5.2 | 34 |
| ff_cold | 1-6 | 12.8, 2.3, 10.0, 38.0, 1.8, 10.3 | 34 |
| ff_hot | 1-6 | 35.1, 29.0, 49.0, 26.2, 43.5, 34.8 | 34 |

The first two rows are on the present comparator (75 kohm loads, 8 uA
tail), from `signoff sim signoff/khucoilbias.toml calib --samples 0`, both
with trim word 0. The other rows are on the first cut of the preamplifier
(150 kohm, 4 uA). Of those, ff_cold samples 2 and 3 ran without the 0.5 pF
output capacitors, and the other runs but ss_cold 1, ss_hot 2, ff_cold 1
and ff_hot 3 ran before the switches were kept closed in run mode. The four
that were run again on the last of those cuts gave the same figures.

At ff_hot the OTA's trim LSB is about 100 uV, against 36.6 uV at tt, so
that corner's residual is set by the trim step rather than the comparator.
