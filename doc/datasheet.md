# khucoilbias datasheet

khucoilbias is a bidirectional DC coil-current regulator for IHP SG13G2 (1.2 V
devices). It drives up to ±20 mA into an off-chip bias coil (1 Ω, 10 uH) from
a bridge supply of 100 to 140 mV, in 255 steps of 78.4 uA set by an 8-bit
magnitude and a sign. It was designed to hold the NV resonance of a diamond
magnetometer on a fixed microwave tone, where a quiet and repeatable field
matters more than speed.

The coil current is sensed by a triode replica. A replica NMOS (M3) and a
sense array (M4), 1 : 200 in width, both have their gates at VDD and work
deep in triode. The DAC's current flows into the replica, and an OTA drives
the pass device (M5) in series with the sense array until the sense drain
equals the replica drain. The coil current is then 200 times the DAC
current, which is IBIAS times 255/25.4 at full scale. The direction is set
by an all-NMOS H-bridge whose common foot is the pass device.

At every release of RST_N the IP nulls its OTA's offset. A
successive-approximation search sets a 7-bit current trim in the OTA's first
stage from a comparator's reading of the open OTA's output, which takes 34
clock cycles at 1 MHz.

```
 IBIAS 10 uA ─► khc_bias ──► DAC, OTA bias; VG0; BIAS_OK
 CODE[7:0] ─► (forced to 0 in CAL) ─► khc_dac (PMOS, 0..100.5 uA) ─► VR
                                  khc_core: khc_sense + khc_ota (drawn)
        VDD ─┤ M3 replica, 1/200 (triode)  VR ──► + khc_ota (trim, CAL, BAL, HALF) ─► VG
                                           VS ──► −                                │
 VBR ─► khc_hbridge: HA,HB (VBR→COILA/B)  LA,LB (COILA/B→FOOT) ── coil (off chip)   │
                     FOOT ─► M5 pass (gate VG) ─► M4 sense, 200 × M3 (gate VDD) ─► VSS
 SIGN ─► khc_hbridge (make-before-break, clamps to VBR)
 CLK, RST_N ─► khc_cal ─► TRIM[6:0], CAL, HALF, BAL, CMPCK, DONE, TRIMSAT
               khc_comp (auto-zeroed preamplifier + StrongARM: VG against VG0) ─► khc_cal
```

## Pins

| pin | direction | level | use |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | every block but the coil path |
| VSS | supply | 0 V | ground and substrate; returns the coil current from the sense array |
| VBR | supply | 100 to 140 mV | bridge supply, carries the coil current (±20 mA DC) |
| COILA, COILB | analog | 0 to VBR | bias coil; current flows from COILA to COILB through the coil for SIGN = 0 |
| IBIAS | current in | 10 uA sunk by the IP, pin near 0.6 V | reference of every bias and of the DAC step |
| CLK | digital in | 1 MHz | calibration clock; only the calibration uses it |
| RST_N | digital in | asynchronous, active low | low: freewheel; rising: calibrate, then regulate (synchronised inside) |
| CODE[7:0] | digital in | full swing | magnitude of the coil current, CODE0 the LSB |
| SIGN | digital in | full swing | direction: 0 for COILA to COILB, 1 for COILB to COILA |
| DONE | digital out | full swing | high once the calibration has finished and the loop regulates |
| TRIMSAT | digital out | full swing | high when the trim magnitude ended at its end of range (63) |

The benches drive every digital input through 1 kΩ with 1 ns edges, and
IBIAS from a 10 uA source with 100 MΩ in parallel.

## Operation

| state | HA | HB | LA | LB | DAC | OTA | comparator |
|---|---|---|---|---|---|---|---|
| RST_N low (freewheel) | on | on | off | off | code 0 | CAL | off |
| calibrating (DONE low) | on | on | off | off | code 0 | CAL | clocked |
| regulating, SIGN = 0 | on | off | off | on | CODE | loop closed | off |
| regulating, SIGN = 1 | off | on | on | off | CODE | loop closed | off |

In freewheel the coil is shorted to VBR, and FOOT is held at VBR by a small
switch. With SIGN = 0 the current flows from VBR through HA, COILA, the
coil, COILB and LB into FOOT, and with SIGN = 1 through HB, COILB, the
coil, COILA and LA.

### Start-up and calibration

Hold RST_N low until VDD, VBR and IBIAS are present. While RST_N is low the
H-bridge freewheels (HA and HB on, LA and LB off), so the coil is shorted to
VBR and carries no drive, and the DAC is forced to code 0.

When RST_N rises, khc_cal synchronises it (two clock cycles) and keeps the
OTA in its CAL state, with its inputs shorted and its Miller capacitor on a
replica of VG0. The search starts once BIAS_OK, a current comparator on
IBIAS inside khc_bias, reads high. BIAS_OK rises when IBIAS exceeds 3.5 to
5.2 uA over the corners. Each of the seven decisions takes four clock
cycles. The first stage is balanced with VG at VG0, released, and the
comparator reads 2 us later whether VG has risen or fallen. The first
decision sets the trim's sign, the other six its magnitude, MSB first. A
half-LSB cell is on during the search so that the final residual is
centred within ±½ trim LSB. DONE rises 34 clock cycles after RST_N, the
CAL state ends with VG near its code-0 level, and the loop regulates
the code on CODE[7:0] and SIGN from then on.

If IBIAS arrives after RST_N, the search waits for BIAS_OK, and the trim
word that it finds is the same as with IBIAS present (design review R8).
If BIAS_OK falls before DONE, because IBIAS was lost or ramps slowly
through the threshold, the search returns to its wait state with the trim
word at zero and starts again once BIAS_OK is back, so a starved
comparator's answers are never kept (design review R15). DONE then rises
at most 32 cycles after BIAS_OK's return. Once DONE is high, BIAS_OK is
no longer watched. If
the trim magnitude ends at 63, TRIMSAT is raised: the OTA's offset then lay
outside the trim range (about ±1.8 mV at ff_cold to ±2.8 mV at ss_hot), and
the code-0 current may exceed its limit.

### Setting the current

CODE[7:0] and SIGN are not clocked. They reach the DAC and the H-bridge
through kit standard cells, and the loop follows them at once. The coil
current is

    I_coil = (1 - 2 SIGN) x CODE x 200 x IBIAS / 25.38

which is 78.8 uA a step and 20.1 mA at code 255 with IBIAS = 10 uA. The
offset left after the trim adds to or subtracts from the magnitude. The pass
device only sinks current, so the offset never reverses the current, and a
negative one leaves code 0 at zero.

A change of the magnitude settles with the loop's crossover, which follows
the pass current: about 39 kHz at code 255 and 0.74 kHz at code 1 at tt
(the model bench's loop runs, extracted core).
A step from code 0 to 1 comes within half an LSB of its final current
after 604 us and within 0.1 LSB after 1038 us, and a step from 1 to 2
after 124 and 328 us (the model bench's transistor run at tt, extracted
core; design review R18). Allow for this slow settling near zero when you
step the field by single LSBs.

A change of SIGN is make-before-break. The new switch of each leg closes
before the old one opens, so the coil always has a path. A reversal from
code -255 to +255 settles within 78 uA in 11.9 to 42.0 us (ss_hot the
slowest), and the coil current overshoots to 21.7 to 24.0 mA on the way
(settle, five corners, extracted core). The OTA's current limiter keeps
every transient below 25 mA, 1.25 times full scale, in two ways. A surge path,
which trips when VS runs 1.1 to 1.7 mV above VR, pulls VG down, but no
further than the gate voltage of a pass-device replica at 1.14 times full
scale, so the pass device stays on and the current dips to 15 to 18 mA
before the loop takes it up. A demand clamp shunts away the DAC's current
above 1.13 to 1.18 times full scale, so a demand above that (a high IBIAS,
say) is held there by the regulation loop itself (design review R24).

### Reset

Pull RST_N low to return to freewheel at any time. LA and LB open only once
HA and HB conduct (sensed from their gate nodes), and the pass device is
never forced off, so the coil current decays through the bridge with
L/(R_coil + 2 R_switch), about 7 us, and the coil nodes stay within -0.15
to +1.10 V. A loss of VDD at full scale is held the same way by diode
clamps from COILA, COILB and FOOT to VBR, which need no VDD. Each release
of RST_N runs a new calibration.

## Electrical characteristics

The figures are from `signoff run` on each configuration in signoff/, at
the five corners of the specification and with fixed-seed mismatch samples
where a row asks for them.

| corner | process | VDD | temperature | VBR |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | 120 mV |
| ss_cold | slow | 1.08 V | -40 C | 100 mV |
| ss_hot | slow | 1.08 V | 105 C | 100 mV |
| ff_cold | fast | 1.32 V | -40 C | 140 mV |
| ff_hot | fast | 1.32 V | 105 C | 140 mV |

The slow corners take the kit's worst-case passives and the fast ones its
best case. The benches of the whole regulator simulate the
drawn core's capacitance extraction and the other blocks' schematics with
estimated wire loads. The design review's rows simulate every block from its
schematic.

<!-- begin: tables written by scripts/datasheet_table.py -->

The two tables below are generated by scripts/datasheet_table.py from the whole CI run of commit 1b6be2a (`signoff run` on each configuration: khucoilbias OPEN, khc_review OPEN, khc_core PASS), from build/signoff/NAME/report.json and spec/values.csv. Min and max are taken over every corner and mismatch sample that the row was run at, and typ is tt with nominal devices. Edit the script, not the tables.

### The specification's rows

| row | what | min | typ | max | limit | unit | netlist | run; status |
|---|---|---|---|---|---|---|---|---|
| fullscale_pos | coil current at code +255 with the bridge supply at 100 mV, after trim | 19.61 | 20.03 (median of tt samples) | 20.22 | >= 19.5 | mA | khc_core extracted (c), other blocks schematic | fullscale, tt, ss_cold, ss_hot, ff_cold, ff_hot, 50 runs; met |
| fullscale_neg | coil current magnitude at code -255 with the bridge supply at 100 mV, after trim | 19.61 | 20.03 (median of tt samples) | 20.22 | >= 19.5 | mA | khc_core extracted (c), other blocks schematic | fullscale, tt, ss_cold, ss_hot, ff_cold, ff_hot, 50 runs; met |
| noise_fullscale | coil-current noise from 1 Hz to 30 kHz at code 255, integrated from .noise | 7.829 | 12.25 | 14.89 | <= 39 | uA rms | khc_core extracted (c), other blocks schematic | noise, tt, ss_cold, ss_hot, ff_cold, ff_hot, 5 runs; met |
| zero_after_trim | coil current magnitude at code 0 after the start-up calibration | 0.817 | 12.09 (median of tt samples) | 81.42 | <= 78 | uA | khc_core extracted (c), other blocks schematic | calib, tt, ss_cold, ss_hot, ff_cold, ff_hot, 30 runs; fail, pending |
| calibration_cycles | clock cycles from reset release to calibration done | 34 | 34 (median of tt samples) | 34 | <= 40 | clock cycles | khc_core extracted (c), other blocks schematic | calib, tt, ss_cold, ss_hot, ff_cold, ff_hot, 30 runs; met |
| offset_before_trim | OTA input-referred offset before trim, reported only | -548 | -201.2 (median of tt samples) | 254.4 | reported | uV | khc_core extracted (c), other blocks schematic | calib, tt, ss_cold, ss_hot, ff_cold, ff_hot, 30 runs; reported |
| pm_code1 | regulation-loop phase margin at code 1 | 90.04 | 90.07 | 94.13 | >= 55 | deg | khc_core extracted (c), other blocks schematic | loop, tt, ss_cold, ss_hot, ff_cold, ff_hot, 5 runs; met |
| pm_code255 | regulation-loop phase margin at code 255 | 74.94 | 74.94 | 86.61 | >= 55 | deg | khc_core extracted (c), other blocks schematic | loop, tt, ss_cold, ss_hot, ff_cold, ff_hot, 5 runs; met |
| line_regulation | change of the code-255 coil current as the bridge supply goes from 100 to 140 mV | 0.07653 | 0.09269 | 2.75 | <= 39 | uA | khc_core extracted (c), other blocks schematic | linereg, tt, ss_cold, ss_hot, ff_cold, ff_hot, 5 runs; met |
| settling | time from the sign change (code -255 to +255) until the coil current stays within 78 uA of its final value | 11.94 | 16.76 | 41.97 | <= 80 | us | khc_core extracted (c), other blocks schematic | settle, tt, ss_cold, ss_hot, ff_cold, ff_hot, 5 runs; met |
| supply_current | mean current from the 1.2 V supply at code 255 | 365.8 | 365.8 | 365.8 | <= 650 | uA | khc_core extracted (c), other blocks schematic | power, tt, 1 run; met |
| inl_model | worst INL over all 256 codes with mismatch, on the real-number model (stretch) | 0.03758 | 0.09018 (median of tt samples) | 0.1448 | <= 1 (stretch) | LSB | model | model, tt, 10 runs; reported |
| code_sweep_dnl | worst \|DNL\| of the coil current over the steps from code 1 to code 255, after trim | 0.0003927 | 0.001055 | 0.04571 | <= 0.5 | LSB | khc_core extracted (c), other blocks schematic | sweep, tt, ss_cold, ss_hot, ff_cold, ff_hot, 5 runs; met |
| gain_typical | \|I(255) / (255 x 78.43 uA) - 1\| at the nominal bridge supply, after trim | 0.481 | 0.481 | 0.481 | <= 2 | % | khc_core extracted (c), other blocks schematic | sweep, tt, 1 run; met |
| model_agreement | \|model - transistors\| / transistors for the code-255 coil current, both at the same corner | 0.0003003 | 0.001704 | 0.02689 | <= 1 | % | model | model, tt, ss_cold, ss_hot, ff_cold, ff_hot, 5 runs; met |
| logic_failures | failed checks of the self-checking calibration-logic bench around the model | 0 | 0 | 0 | <= 0 | count | RTL in Icarus | logic, tt, 1 run; met |
| logic_checks | checks that the calibration-logic bench executed | 33744 | 33744 | 33744 | >= 100 | count | RTL in Icarus | logic, tt, 1 run; met |
| logic_reset | output bits unknown (x or z) after reset in the Icarus reset test | 0 | 0 | 0 | <= 0 | bits | RTL in Icarus | logic, tt, 1 run; met |
| flow_setup_slow | worst setup slack of the routed calibration logic at the slow corner, 5% derate | 798.6 | 798.6 | 798.6 | >= 0 | ns | routed logic | flow, tt, 1 run; met |
| flow_setup_fast | worst setup slack of the routed calibration logic at the fast corner, 5% derate | 799.1 | 799.1 | 799.1 | >= 0 | ns | routed logic | flow, tt, 1 run; met |
| flow_hold_slow | worst hold slack of the routed calibration logic at the slow corner, 5% derate | 0.3817 | 0.3817 | 0.3817 | >= 0 | ns | routed logic | flow, tt, 1 run; met |
| flow_hold_fast | worst hold slack of the routed calibration logic at the fast corner, 5% derate | 0.1316 | 0.1316 | 0.1316 | >= 0 | ns | routed logic | flow, tt, 1 run; met |
| flow_route | violations left after detailed routing of the calibration logic | 0 | 0 | 0 | <= 0 | count | routed logic | flow, tt, 1 run; met |
| model_lowcode | worst \|model - transistors\| at codes +1, +4, -1, -4 with the transistors' searched trim word, and +1, +4 with a word 8 trim units lower | 0.007582 | 0.01551 | 0.113 | <= 0.25 | LSB | model | model, tt, ss_cold, ss_hot, ff_cold, ff_hot, 5 runs; met |
| model_lsb_step | worst \|t_model / t_transistors - 1\| of the times to 0.5 and 0.1 LSB after the steps from code 0 to 1 and 1 to 2 | 5.969 | 5.969 | 5.969 | <= 20 | % | model | model, tt, 1 run; met |
| model_dnl | worst \|DNL\| of the model's static transfer over the steps of codes 1-255, at the transistors' trim word | 0.0002475 | 0.0002475 | 0.0002475 | <= 0.5 | LSB | model | model, tt, 1 run; met |

### The design review's rows and the drawn core's

| row | what | min | typ | max | limit | unit | netlist | run; status |
|---|---|---|---|---|---|---|---|---|
| r1_beta_code255 | R1: feedback factor dVS/dVG of the pass device at code 255 (reported | 0.1233 | 0.1233 | 0.149 | reported |  | schematic | r1, tt, ff_cold, ff_hot, 3 runs; reported |
| r1_pm_code255 | R1: phase margin at code 255 where the loop gain is largest | 75.06 | 75.06 | 76.38 | >= 55 | deg | schematic | loop, tt, ff_cold, ff_hot, 3 runs; met |
| r3_resolved | R3: calibration step, residual +1.9 LSB then -0.1 LSB | 1 | 1 | 1 | >= 1 | 1 = both decisions right | schematic | r3, tt, ss_cold, ss_hot, 3 runs; met |
| r5_vg_headroom | R5: VDD - 0.2 V - VG at code +-255 and VBR = 100 mV (VG stays below VDD - 0.2 V) | 0.1383 | 0.3611 | 0.3611 | >= 0 | V | schematic | fullscale, tt, ss_cold, ss_hot, 3 runs; met |
| r7_node_min | R7: lowest voltage of COILA, COILB, FOOT after RST_N falls at code +-255 and after VDD falls to 0 in 100 ns | -0.1486 | -0.1391 | -0.1142 | >= -0.7 | V | schematic | r7, tt, ss_cold, ff_hot, 3 runs; met |
| r7_node_max | R7: highest voltage of COILA, COILB, FOOT in the same events | 0.9257 | 1.04 | 1.099 | <= 1.5 | V | schematic | r7, tt, ss_cold, ff_hot, 3 runs; met |
| r8_cal_exit_peak | R8: peak coil current after the CAL exit at code 0, following a reset from code 255 (no surge: within one LSB) | 0.0207 | 0.0207 | 0.0207 | <= 0.078 | mA | schematic | r7, tt, 1 run; met |
| r8_bias_late_word | R8: trim correction (sign times magnitude) with IBIAS arriving 10 us after RST_N rises, against the one with IBIAS present (same sample) | 0 | 0 | 0 | <= 0 | LSB | schematic | r8bias, tt, 1 run; met |
| r8_bias_late_trimsat | R8: TRIMSAT stays low when IBIAS arrives late | 0 | 0 | 0 | <= 0.3 | V | schematic | r8bias, tt, 1 run; met |
| r8_vbr_step_peak | R8: peak coil current when VBR steps 0 -> 140 mV at code 255 (<= 1.25 x 20 mA) | 23.4 | 23.4 | 23.82 | <= 25 | mA | schematic | r8vbr, tt, ff_cold, 2 runs; met |
| r8_reversal_peak | R8: peak coil current in a reversal from code -255 to +255 (<= 1.25 x 20 mA) | 22.45 | 22.45 | 23.14 | <= 25 | mA | schematic | settle, tt, ff_cold, 2 runs; met |
| r4_vs_vr_code0 | R4: V(VS) - V(VR) at the OTA's pins at code 0, after the calibration by the logic (reported) | 1.155 | 6.226 | 6.226 | reported | uV | schematic | calib, tt, ff_hot, 2 runs; reported |
| case1_code4_error | \|I(4) - 4 x 78.43 uA\| after the calibration by the logic: a negative residual, invisible at code 0, shows here | 7.144 | 7.144 | 7.144 | <= 78 | uA | schematic | calib, tt, 1 run; met |
| ota_loop_gain | khc_ota's low-frequency gain read from the loop's own error between codes 64 and 255, trim word 0 | 86.15 | 114.3 (median of tt samples) | 173.7 | >= 85 | dB | schematic | otagain, tt, ss_hot, ff_hot, ff_hot_lowv, 24 runs; met |
| ota_trim_step | trim step at the OTA's input per LSB (words 16 and 48 at code 64): within a factor of 1.5 of its 36 uV at tt | 27.51 | 35.4 (median of tt samples) | 45.97 | 24 to 54 | uV | schematic | otatrim, tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_hot_lowv, 36 runs; met |
| ring_after_done | peak-to-peak coil current from 5 to 7 us after DONE at code 0 (a tenth of an LSB): the coil and the nodes of the bridge must not ring on after the CAL exit | 0.0004842 | 0.0004842 | 0.1351 | <= 8 | uA | schematic | calib, tt, ff_hot, 2 runs; met |
| ota_trim_dnl | \|step error\| of the trim at its major carry (words 31 to 32): the trim DNL that the residual budget at code 0 allows | 0.01273 | 0.09802 (median of tt samples) | 0.1848 | <= 0.25 | LSB | schematic | otadnl, tt, ff_cold, 12 runs; met |
| comp_far_decisions | khc_comp: wrong reads of 1 mV decisions after VG was stored 50 mV from VG0 with a 49-99 mV jump as AZ rose (4 decisions, each read twice) | 0 | - | 0 | <= 0 | reads | schematic | compsettle, ss_cold, ff_cold_wcs, 2 runs; met |
| r18_vdd_rejection | R18: change of the code-255 coil current over VDD from 1.08 to 1.32 V, per volt (reported) | -10.16 | 57.26 | 70.49 | reported | uA/V | schematic | vddrej, tt, ss_cold, ss_hot, ff_cold, ff_hot, 5 runs; reported |
| r24_hold_mean | R24: mean coil current over 200 us with the demand at 1.2 x full scale and IBIAS at 10 uA: the limiter must hold the current between the full-scale row's 19.5 mA and 1.25 x full scale | 23.07 | - | 23.83 | 19.5 to 25 | mA | schematic | r24, ff_cold, ff_hot, 2 runs; met |
| r24_hold_ripple | R24: peak-to-peak coil current over the same 200 us: a held current steadier than one LSB | 0 | - | 0.01 | <= 78 | uA | schematic | r24, ff_cold, ff_hot, 2 runs; met |
| r16_bal_pm | R16: phase margin of the balance loop (OUT, balance pair, Y1, second stage), broken at the balance pair's input | 33.94 | 49.6 | 78.66 | >= 45 | deg | schematic | r16, tt, ss_cold, ff_hot, 3 runs; fail, pending |
| r16_bal_settle | R16: time for VG to stay within 2 % of its move after a 200 nA step at the folding node, BAL high (reported | 224 | 224 | 783 | reported | ns | schematic | r16, tt, ss_cold, ff_hot, 3 runs; reported |
| r6_ratio_ff_cold | Coil current over the current into VR at code 255, against N = 200, on the rc extraction with the 20 mA metal and the taps in it | -0.1896 | - | -0.1896 | -0.4 to 0.4 | % | khc_core extracted (rc) | ratio, ff_cold, 1 run; met |

Drawn core area from its LVS check: 0.359 mm2 (khc_core).

<!-- end: tables written by scripts/datasheet_table.py -->

The supply figures that the specification does not judge, at tt unless a
corner is named:

| figure | value | run |
|---|---|---|
| full scale against VDD, 1.08 to 1.32 V | 57.3 uA/V at tt; 70.5 ss_cold, 48.2 ss_hot, 61.1 ff_cold, -10.2 ff_hot | vddrej (design review R18), the whole CI run of commit 0494eb9, schematic |
| full scale against IBIAS | one to one (the DAC unit is IBIAS / 25.38) | by construction; khc_bias_dc.sp, IB_DAC / IBIAS 0.9996 to 1.0020 over the corners, schematic |
| VDD current of the blocks at code 255 | DAC 111.3, OTA 243.9, bias 9.9, H-bridge 0.17 uA | khc_dac_dc.sp, khc_ota_ac.sp, khc_bias_dc.sp, khc_hbridge_dc.sp, tt, schematic |
| VDD current of khc_comp | 9.75 uA while CAL is high, none in run | khc_comp's block decks, tt, schematic (design review C3) |

### Curves at tt

Each curve is from one bench at tt (1.2 V, 27 C, VBR 120 mV) with nominal
devices, simulated on the drawn core's capacitance extraction and the other
blocks' schematics by `make plots` (`scripts/plots.py`).

![code sweep and DNL](img/sweep_tt.png)

The coil current at every code after the trim search, and the DNL of each
step against the mean step from code 1 to 255 (benches/sweep.sp).

![noise spectrum](img/noise_tt.png)

The spectrum of the coil current's noise at code 255, a .noise estimate
(benches/noise.sp).

![loop gain](img/loop_tt.png)

The regulation loop's gain at code 1 and code 255, broken at the OTA's
inverting input (benches/loop.sp).

![reversal](img/reversal_tt.png)

A reversal from code -255 to +255 into the coil model (benches/settle.sp).
The current limiter's surge path catches the overshoot at 23.0 mA and lands
VG at its pass replica's level, so the current dips to about 17 mA and the
loop takes it up without the pass device turning off.

![calibration](img/calib_tt.png)

The start-up calibration at code 0, with the logic running in d_cosim
(benches/calib.sp). When DONE rises the current steps to about 12 uA and
is at 9.3 uA 1 us later, from which the slow code-0 loop settles towards
the 4.9 uA of its operating point (calib at tt, nominal devices, core
extracted (c), the `make plots` run that drew the plot). The bench ends 1 us after DONE (benches/review/calib_ring.sp runs
on to 7 us for the ringing row). The spikes at the bridge's edges (a
few mA for tens of nanoseconds, into the coil's and the nodes'
capacitance) are clipped.

![one-LSB steps](img/lsb_step_tt.png)

One-LSB steps at low codes, code 0 to 1 and then 1 to 2, the transistors
against the real-number model (the model bench at tt, benches/model/lsbstep.sp
on the extracted core beside the model with that corner's parameters).

## Integration

### What you must provide

| item | requirement |
|---|---|
| Pads | One pad each for VDD, VSS, VBR, COILA, COILB, IBIAS and the digital pins. VBR, VSS, COILA and COILB carry the coil current. The benches put 25 mΩ and 1 nH of bond wire and pad in each, and the headroom at 20.4 mA, VBR = 100 mV and ss_hot allows 0.1 Ω in all for bond wires and pads. |
| ESD | The IP contains none. Place your pad cells' ESD on every pin. On COILA, COILB and VBR it must stay off between -0.15 and +1.10 V against VSS, the range that the coil nodes reach in a reset or a VDD loss at full scale. Leakage from COILA or COILB to VSS passes the coil but not the sense array, so it adds one to one to the coil current's error (1 uA is 1.3 % of an LSB). |
| Bridge supply | 100 to 140 mV, able to source and sink 20 mA. While the clamps conduct, the coil's 2 nJ drains into VBR within about 200 ns, so decouple VBR at the pad as the benches do (1 uF behind 10 mΩ). |
| IBIAS | 10 uA into the pin, which sits at about 0.6 V. Full scale follows IBIAS one to one. The worst of the 50 full-scale samples was 19.93 mA at 10 uA, so IBIAS must not be more than 2.1 % low to keep 19.5 mA, and the highest transient peak, 24.0 mA in a reversal at ff_cold, leaves it 4 % to rise before transients reach 25 mA; above that the limiter's clamp, which follows IBIAS too, still holds the DC current. Its output resistance must be at least 100 MΩ (10 MΩ costs 0.5 % of full scale). Every 1 nA rms of IBIAS noise from 1 Hz to 30 kHz adds 2 uA rms to the coil current. |
| VDD | 1.08 to 1.32 V from a source of about 1 Ω with 100 nF, as in the benches. Full scale moves by 57 uA/V at tt, -10 to 70 uA/V over the corners. |
| Clock | 1 MHz, at least while DONE is low. The logic's bench runs the logic at 0.8 to 1.2 MHz around the model, but the calibration was simulated on transistors at 1 MHz only. Each decision reads the comparator two clock cycles after the OTA's release, and the OTA needs those 2 us, so do not run CLK faster. |

### Clamps and substrate current

The clamps from COILA, COILB and FOOT to VBR are the kit's p+ in n-well
diodes (dpantenna, 150 × 150 um each) with the well at VBR. Each one is also
the emitter and base of a vertical PNP whose collector is the p-substrate.
In a reset or a VDD loss at full scale a large part of the 20 mA flyback
then flows into VSS through the substrate for about 200 ns, at most about
2 nC (20 mA falling to zero in 200 ns). A reversal does not drive the
clamps, because the bridge is make-before-break and the current limiter
never turns the pass device off. The kit's diode model has no path to the
substrate, so the substrate current was not simulated, and no figure of
this datasheet includes it.

Place the clamps away from the core and from any other sensitive circuit,
inside a substrate-tie ring of their own connected to VSS by a short, wide
path, so that the substrate current returns there and not under the sense
array, the replica or the OTA. The H-bridge is not drawn yet, and its layout
must follow this rule.

### Placement

The drawn core (khc_core) holds the sense array, the replica, the pass
device and the OTA. Its Kelvin lines are drawn inside it, so the lines to
VS and to the sense array's source star must not be extended or shared
outside. Keep the 20 mA buses (VBR, COILA, COILB, FOOT and the source star
to the VSS pad) on the thick top metals. Each mΩ of metal shared between
the sense array and the replica's ground costs 0.18 % of full scale at
ff_cold, where the sense array is 0.55 Ω.

## Blocks

| block | contents | ports | area |
|---|---|---|---|
| khc_bias | IBIAS mirrors, VG0, BIAS_OK | IBIAS; IB_DAC, IB_OTA (10 uA sunk each); VG0; BIAS_OK; VDD, VSS | 0.071 mm2 (estimate) |
| khc_dac | 8-bit binary-weighted PMOS current-steering DAC, unit 394 nA | VR (to the replica); KGND (dump, to the source star); IB; D0 to D7; VDD, VSS | 0.083 mm2 (estimate) |
| khc_core | khc_sense (M3, M4, M5) and khc_ota, drawn | FOOT; VG; VSD (Kelvin tap of VS); VR; SSTAR (source star); INN; IB; CAL, BAL, HALF, T6 to T0; VG0; VDD, VSS | 0.359 mm2 (drawn, from its LVS check) |
| khc_hbridge | HA, HB, LA, LB (4000/0.13 um each), make-before-break drivers, clamps to VBR | VBR; COILA, COILB; FOOT; RUN; SIGN; VDD, VSS | 0.20 mm2 (estimate; the clamps 0.0675 mm2 of it) |
| khc_comp | auto-zeroed preamplifier, StrongARM latch, SR latch | INP (VG), INN (VG0); CK; AZ; EN; OUT; VDD, VSS | 0.020 mm2 (estimate) |
| khc_cal | the calibration logic in SystemVerilog, kit standard cells | CLK, RST_N, BIAS_OK, CMP; TRIM[6:0], CAL, HALF, BAL, CMPCK, DONE, TRIMSAT | comes with the flow |

The drawn core measures 0.359 mm2 by the LVS check of `signoff run
signoff/khc_core.toml`, which is 10.57 times the sum of its devices'
footprints (33999 um2). The other areas are estimates, not drawings. They
are `scripts/device_area.py --scale 10.57` on each block's netlist, which
sums the devices' footprints and applies the core's factor to all of them
but the clamps, which are counted at their own size. The estimate of the
whole IP without the logic is 0.73 mm2.

![the drawn core](img/khc_core_layout.png)

The figures below characterise each block alone, from its own deck in
benches/blocks/ on its schematic, with each corner's models, temperature
and supplies. They are not judged by signoff, and they were not rerun for
this datasheet.

### khc_bias

| figure | tt | over the corners | deck |
|---|---|---|---|
| IB_DAC / IBIAS | 1.0009 | 0.9996 to 1.0020 | khc_bias_dc.sp |
| sigma of IB_DAC / IBIAS, 60 seeds | 0.19 % | | khc_dac_mc.sp |
| VG0 | 264.8 mV | 126.8 (ff_hot) to 393.5 mV (ss_cold) | khc_bias_dc.sp |
| own VDD current | 9.9 uA | 8.9 to 10.7 uA | khc_bias_dc.sp |
| BIAS_OK rising threshold | 4.28 uA | 3.48 (ss_hot) to 5.22 uA (ff_cold) | khc_bias_dc.sp |
| after IBIAS arrives: BIAS_OK, VG0 within 5 mV, DAC full scale within 0.2 % | 0.43, 1.9, 2.1 us | 0.44, 2.6, 2.7 us at most (tt, ss_hot, ff_cold) | khc_bias_tran.sp |

### khc_dac

| figure | tt | over the corners | deck |
|---|---|---|---|
| current into VR at codes 255, 1 and 0 | 100.46 uA, 394.2 nA, 0.3 nA | 100.31 to 100.55 uA, 394.0 to 400.8 nA, code 0 up to 12 nA (ff_hot leakage) | khc_dac_dc.sp (tt, ss_hot, ff_cold, ff_hot) |
| mismatch sigma, 60 seeds: unit, full scale against IBIAS | 0.69 %, 0.22 % | | khc_dac_mc.sp |
| noise into VR at code 255, 1 Hz to 30 kHz | 6.2 nA rms (0.006 % of full scale) | 6.1 to 6.2 nA rms | khc_dac_noise.sp |
| step 0 to 255 through kit buffers, within ½ LSB | 16 ns | 12 (ff_cold) to 22 ns (ss_hot) | khc_dac_tran.sp |
| glitch at that step | -408 uA for about 1 ns, net -1.2 pC | -226 to -662 uA | khc_dac_tran.sp |

### khc_ota

| corner | A0 | GBW | second-stage gm | input noise, 1 Hz to 30 kHz | trim LSB | trim range |
|---|---|---|---|---|---|---|
| tt | 123.5 dB | 323 kHz | 4.24 mS | 13.7 uV rms | 35.9 uV | ±2.26 mV |
| ss_hot | 112.4 dB | 247 kHz | 3.78 mS | 17.0 uV rms | 44.7 uV | ±2.82 mV |
| ss_cold | 117.8 dB | not read | 5.21 mS | 11.5 uV rms | 36.6 uV | |
| ff_cold | 124.1 dB | 442 kHz | 4.85 mS | 11.0 uV rms | 29.2 uV | ±1.83 mV |
| ff_hot | 85.9 dB | 301 kHz | 3.56 mS | 16.7 uV rms | 42.9 uV | ±2.54 mV |

From khc_ota_ac.sp and khc_ota_trim.sp, with A0 at OUT = 0.61 V; these
figures are of the OTA before its limiter was rebuilt in two paths, and
they were not rerun after it. The block draws 243.9 uA at tt with the
limiter (khc_ota_ac.sp). Inside the regulator its gain, read from the
loop's own error between codes 64 and 255, is 111.8 dB at tt, 106.7 dB at
ss_hot and 87.6 dB at ff_hot (ota_gain.sp, 6 seeds at least 108.3, 102.7
and 86.9 dB).

The balance loop that holds VG at VG0 while BAL is high has a phase margin
of 49.6 deg at tt, 33.9 deg at ss_cold and 78.7 deg at ff_hot, broken at
the balance pair's input (r16, schematic, the whole CI run of commit
0494eb9), and settles after a step in
0.22 to 0.78 us, within the 1 us for which BAL is high. The margin at
ss_cold is below the 45 deg that the design review asks for (signoff/pending).

The current limiter has two paths. Its demand clamp holds VR at VRL, a
replica of 1.13 to 1.18 times the full-scale VR (tt 1.152, ss_cold 1.132,
ss_hot 1.164, ff_cold 1.140, ff_hot 1.172), by shunting the DAC's excess
away from VR: at tt its shunt carries 1 uA at 0.016 mV and 20 uA at 0.13
mV above VRL, and it draws at most 3 nA from VR while idle (ff_hot). Its
offset is 0.22 to 0.25 mV sigma, which puts the clamp 7.8 sigma above full
scale at ff_cold and 8.6 to 16 sigma at the other corners. The surge path
trips 1.10 to 1.61 mV above VR (0.18 to 0.24 mV sigma), 5.7 sigma above
full scale at ff_cold (khc_ota_limdc.sp, khc_ota_limos.sp with seeds 1 to
20, schematic). With the OTA, the sense devices and the H-bridge alone
(khc_ota_ilim.sp, ideal DAC and IB) a reversal peaks at 22.46 mA and dips
to 17.26 mA at tt, a VBR step from 0 to 140 mV at code 255 peaks at 23.42
mA, and a demand of 1.2 times full scale is held at 23.22 mA; at ff_cold
23.19, 23.87 and 23.06 mA.

### khc_hbridge

| figure | tt | ss_hot | ss_cold | ff_cold | deck |
|---|---|---|---|---|---|
| on-resistance at 20 mA, HA and HB | 0.187 Ω | 0.273 Ω | 0.233 Ω | 0.146 Ω | khc_hbridge_dc.sp |
| on-resistance at 20 mA, LA and LB | 0.179 Ω | 0.258 Ω | 0.217 Ω | 0.142 Ω | khc_hbridge_dc.sp |
| overlap of the new and the old switch | 0.83 to 0.87 ns | 1.30 to 1.34 ns | | 0.54 to 0.59 ns | khc_hbridge_tr.sp |
| static VDD current | 0.17 uA | 0.055 uA | | 0.72 uA | khc_hbridge_dc.sp (2.7 to 3.0 uA at ff_hot) |

A reversal draws 13.3 pC from VDD at tt. The clamps take 20 mA at 1.06 V at
-40 C, 0.97 V at 27 C and 0.86 V at 105 C (khc_hbridge_dio.sp), and add
18 pF to each coil node.

### khc_comp

The comparator is described in doc/khc_comp.md, with its figures and runs.

## Real-number model

`model/khc_model.sv` is a SystemVerilog real-number model of the regulator,
with the ports of the analog boundary (CODE, SIGN, TRIM, CAL, HALF, BAL,
CMPCK and IBIAS in; CMP, BIAS_OK and the coil current out). The calibration
logic's bench and the long records run it in Icarus. Its DC transfer is

    |I| = min(I_lim, max(0, N * (I_leak + sum of w_k for the bits set) * IBIAS / IBIAS_nom + v_res / R4))

with the sign from the bridge, because the pass device only sinks. The
residual v_res is the OTA offset left after the trim law s * (M - HALF/2) *
LSB, and CMP decides on CMPCK's rising edge whether v_res is positive (VG
above VG0). In time, the OTA integrates its input error into VG at its GBW
and the pass device follows VG in weak inversion, so the loop's crossover
grows with the pass current (GBW * R4 * I / (n UT)) up to its full-scale
value. A negative residual drives VG to its rail, and the next step
integrates back from there. A SIGN change reverses the coil current through
the coil's L and the bridge's series resistance, and CAL forces the DAC to
0 and lets the coil freewheel with VG held at VG0. The coil-current noise
is a seeded sequence of one first-order band per decade from 1 Hz to
1 MHz, added to the loop's demand and fitted so that, through the model's
loop at full scale, it follows the .noise spectrum there.

You give the model its parameters in a plain file of `name value` lines
(`+khc_params=FILE`); a missing, repeated, unknown or garbled name stops it.
Other plusargs: `+khc_seed=N` sets the noise seed (1 if absent),
`+khc_quiet` turns the noise off, and `+khc_dc` holds the output at the DC
transfer and needs only the first 22 parameters. The module parameter
STEP_NS (100 ns) is the loop's time step. The testbench may set
`cmp_starved`, the comparator's answer while BIAS_OK is low.

| parameters | block run (benches/model/) |
|---|---|
| dac_w0..dac_w7, dac_leak, ibias_nom, bias_ok_trip | dac.sp: khc_bias and khc_dac, each bit alone into 0 V, BIAS_OK as IBIAS rises |
| n_ratio, r4_ohm, vos_v | core.sp: operating points at codes 16 and 64 (N from their difference, which cancels the residual; R4 from the sense voltage) |
| trim_w0..trim_w5, trim_half_v | core.sp: code 64, T6 high and one bit at a time, then T0 with HALF |
| lim_trip_a | core.sp: code 255 with up to 30 uA more into VR, a DC sweep into the limiter |
| switch_r_ohm | core.sp: the bridge switches' drops at code 64 |
| pass_i_ref_a, pass_vg_ref_v, pass_n_ut_v, vg0_v | loop.sp: operating points at codes 1 and 4 |
| gbw_hz, fc_max_hz | loop.sp: the loop gain at codes 1 and 255, read as the loop bench reads it |
| noise_s0..noise_s6 | loop.sp: .noise of the coil current at code 255 |
| vdd_v, vbr_v, coil_l_h, coil_r_ohm | the corner and `benches/coil.spice` |

The model bench (`model` in `signoff/khucoilbias.toml`, driver
`benches/model/model.py`) runs these block runs at each corner, with the
drawn core's extraction, and writes `khc_params.txt` into its run folder.
In the same run, `lowcode.sp` takes the whole regulator through its trim
search and operating points at codes +-255, +-1 and +-4, and at +1 and +4
with a second trim word 8 trim units lower; these feed no parameter. The
model, given the transistors' trim words as its state, is compared with
them. At tt, `lsbstep.sp` is the one transient: code 0 to 1 at 50 us and 1
to 2 at 1.55 ms, steps of at most 1 us, beside the model's
(`lsb_step_transistors.txt` and `lsb_step_model.txt` in the run folder,
time and coil current). A mismatch sample runs dac.sp and core.sp only and
prints the INL of the model's DC transfer after its own trim search.

Figures of the model bench in the whole CI run of commit 1b6be2a at each
corner, nominal devices (khc_core extracted, the other blocks from their
schematics); the limiter column is the demand clamp's hold, read by a DC
sweep of extra demand into VR:

| corner | N | R4 (ohm) | offset (uV) | trim word | full scale, transistors / model (mA) | fs_err_pct | lowcode_err_lsb | crossover at code 1 / 255 (Hz) | limiter (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 199.989 | 1.021 | +4.2 | 0 | 20.096 / 20.096 | 0.002 | 0.016 | 739 / 38800 | 23.27 |
| ss_cold | 199.994 | 0.868 | +5.5 | 0 | 20.090 / 20.090 | 0.0003 | 0.022 | 966 / 30700 | 22.91 |
| ss_hot | 199.985 | 1.690 | +3.0 | 0 | 20.113 / 20.113 | 0.001 | 0.028 | 769 / 14400 | 23.50 |
| ff_cold | 199.989 | 0.685 | +4.0 | 0 | 20.066 / 20.065 | 0.002 | 0.008 | 851 / 55000 | 23.14 |
| ff_hot | 199.844 | 1.281 | -51.0 | 1 | 20.072 / 20.066 | 0.027 | 0.113 | 433 / 44200 | 23.92 |

At tt the model's worst DNL is 0.0002 LSB (row model_dnl, at most 0.5).
The one-LSB steps reach 0.5 and 0.1 LSB after 604 and 1038 us from code 0
to 1 on the transistors and after 641 and 1073 us in the model, and after
124 and 328 us from code 1 to 2 on both (row model_lsb_step, within 20 %:
6.0 %). Over the ten mismatch samples at tt the model's INL is 0.047 to
0.17 LSB (row inl_model, same run). The largest low-code error, at ff_hot, is the
offset's dependence on VG through the OTA's finite gain there (86 dB):
the model takes the offset at codes 16-64, and at code 1 its current is
8.9 uA below the transistors'. No row compares the model's reversal with
the transistors': the model has neither the OTA's slewing nor the current
limiter's surge path, only its demand clamp as a cap on the current. The
model bench takes 60-115 s of CPU time a corner (tt with its transient)
and about 20 s a mismatch sample.

The records too long for CI are in `runs/`: `make model-corner-swap`
(model_corner_swap.txt: tt's parameters at ff_cold miss model_lowcode by
0.77 LSB while model_agreement stays at 0.15 %), `make linearity`
(model_linearity.txt, 200 mismatch seeds of the DAC) and `make noise-long`
(model_noise_long.txt, .noise from 0.1 Hz to 1 MHz at the five corners
against the model's seeded sequence, which reads 3-17 % above .noise from
2 Hz to 30 kHz, most of it between 10 and 30 kHz, near the loop's
crossover).

## Open items

The balance loop that holds VG at VG0 during the calibration has 33.9 deg
of phase margin at ss_cold, against the 45 deg that the design review asks
for. It settles within 0.26 us there, but the margin is open
(signoff/pending, row r16_bal_pm, with the three attempts in
doc/failures.md). The calibration misses its row in one of the 30 runs of
the whole CI run of commit 1b6be2a: 81.4 uA at ss_cold, mismatch sample 5,
against 78 uA, where the logic dropped a bit that VG's drift called for
(signoff/pending, doc/failures.md). The H-bridge is not drawn yet, so the
clamps' placement rule above is still to be followed. The khc_ota figures
of the block decks above were not rerun after the limiter was rebuilt.
