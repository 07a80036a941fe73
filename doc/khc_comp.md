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

## Performance

| figure | value | run |
|---|---|---|
| offset after the auto-zero, sigma (n - 1) | 0.72 mV | khc_comp_os.sp, mos_tt_mismatch, seeds 1-20 |
| offset after the auto-zero, mean / largest | -0.17 mV / 2.13 mV | same run |
| preamplifier offset before the auto-zero, sigma | 0.57 mV | same run |
| decisions on 1 mV steps, stored level 0 or +-50 mV | all right | khc_comp_tr.sp, tt and ff_hot |
| CK to OUT | 0.64-0.70 ns (tt), 0.43-0.47 ns (ff_hot) | khc_comp_tr.sp |
| kickback into VG (10 kohm + 3.5 pF) | +0.05 mV (tt), +0.09 mV (ff_hot) | khc_comp_tr.sp |
| kickback into VG0 (90 kohm + 2 pF) | -0.08 to +0.09 mV (tt), -0.14 to +0.16 mV (ff_hot) | khc_comp_tr.sp |
| decisions on 1 mV ramps, VG0 0.127-0.45 V, VG behind 1 Mohm | all right | khc_comp_kick.sp, tt |
| kickback in the 100 ns after CK, VG behind 1 Mohm / VG0 | +0.05 mV / +0.09 mV | khc_comp_kick.sp, tt |
| VDD current, EN high and clocked | 6.7 uA (tt), 12.6 uA (ff_hot) | khc_comp_tr.sp |
| VDD current, EN low | 0.7 nA (tt), 76 nA (ff_hot) | khc_comp_tr.sp |

The kickback comes after the decision (the preamplifier's inputs never
switch), and VG0 has the whole BAL phase of 1 us to recover before the next
store.

## Decision error

The error of one decision, referred to the OTA's input, is the comparator's
offset divided by the OTA's gain G from the release to the clock, plus what
moves VG at a zero residual. G is given in mV of VG per trim LSB of residual,
from khc_comp_decision.sp (nominal runs, 2 us after the release):

| corner | G, mV per LSB | move at zero residual |
|---|---|---|
| tt | 13.1 | +0.15 mV (+0.011 LSB) |
| ss_hot | 11.3 | +0.08 mV (+0.007 LSB) |
| ss_cold | 12.9 | -0.94 mV (-0.073 LSB) |
| ff_cold | 19.0 | +0.48 mV (+0.025 LSB) |
| ff_hot | 24.9 | +1.66 mV (+0.067 LSB) |

With the offset after the auto-zero (0.82 mV sigma and -0.21 mV mean at
ss_hot, 0.72 mV and -0.17 mV at tt), four sigma plus the mean and the move
is 0.32 LSB at ss_hot, the slowest corner, and 0.24 LSB at tt, against the
goal of half an LSB. The offset was not run at ss_cold, ff_cold or ff_hot,
and noise at the decision is not in the sum. The budget is also kept beside
the devices in design/khc_comp.spice.

## Calibration results

The calib bench (benches/calib.sp, schematic, khc_cal in d_cosim, the
signoff deck of each corner and mismatch seed run one at a time) gives the
coil current at code 0 after the calibration (i0_ua, limit 78 uA) and the
cycles to DONE (limit 40):

| corner | samples | i0_ua | cal_cycles |
|---|---|---|---|
| tt | nominal, 4 | 12.1, 26.0 | 34 |
| ss_hot | 1, 2 | 7.5, 16.1 | 34 |
| ss_cold | 1 | 5.2 | 34 |
| ff_cold | 1-6 | 12.8, 2.3, 10.0, 38.0, 1.8, 10.3 | 34 |
| ff_hot | 1-6 | 35.1, 29.0, 49.0, 26.2, 43.5, 34.8 | 34 |

ff_cold samples 2 and 3 ran on the cut without the 0.5 pF output
capacitors, and the other runs but ss_cold 1, ss_hot 2, ff_cold 1 and
ff_hot 3 on the cut before the switches were kept closed in run mode. The
four that were run again on the final cut gave the same figures.

At ff_hot the OTA's trim LSB is about 100 uV, against 36.6 uV at tt, so
that corner's residual is set by the trim step rather than the comparator.
