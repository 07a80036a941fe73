# Design review: findings, runs and status

The design review of the plan (faults R1-R9, found by reading and hand
analysis before any circuit existed) and what shows each one now. Every
run named here is a bench of this repository; the short runs are rows of
the project's own configuration `signoff/khc_review.toml`, at the corners
each finding names. Figures are from the schematic netlist (the core is
not drawn yet) and name their bench and corner; a status says what was run.

| # | finding | run that shows it | figure (bench, corner, netlist) | status |
|---|---|---|---|---|
| R1 | loop compensated for the smallest loop gain only | `benches/loop.sp` at tt, ff_cold, ff_hot (row `r1_pm_code255`); `benches/review/r1_pass.sp` prints the pass device's gm, gds, vdsat and beta at code 255 (row `r1_beta_code255`, reported) | PM 75.4 deg at code 255, 90.2 deg at code 1 (loop, tt, schematic) | met: worst PM 75.4 deg over tt, ff_cold, ff_hot; beta 0.123 at tt (`signoff run signoff/khc_review.toml`, schematic) |
| R2 | sign + magnitude SAR leaves a full LSB on one side | half-LSB cell in khc_ota, on during the search (HALF); residual at code 0 in `benches/calib.sp` (row `zero_after_trim`) at every corner with the seeds; the logic bench sweeping the model's offset in 0.1-LSB steps comes with the model and the logic bench | 12.1 uA at tt nominal (calib, tt, schematic); up to 222 uA with mismatch (calib, ff_hot sample 4, schematic) | the calib run is in CI; the logic-bench run comes with the real-number model and the logic bench (listed in signoff/pending) |
| R3 | open OTA too slow to leave a rail for a small residual | BAL in khc_ota starts each decision from a balanced first stage; `benches/review/r3_calstep.sp` on the whole circuit: residual +1.9 LSB, then -0.1 LSB (set by a bench-only current sink on the OTA's folding node, in units of the trim LSB found by bisection), the comparator clocked 2 us after each release (row `r3_resolved` at tt, ss_hot, ss_cold) | both decisions right; VG crosses VG0 0.61 us after the second release, 1.6 mV below it at the clock (r3, tt, schematic) | met at tt, ss_hot and ss_cold (khc_review run, schematic) |
| R4 | calibrated at VMID, run at the pass threshold | the comparator's reference is VG0 (khc_bias) and khc_ota balances its output at the same VG0 in CAL; `benches/calib.sp` prints V(VS) - V(VR) at the OTA's pins at code 0 after the calibration by the logic (row `r4_vs_vr_code0`, reported, at tt and ff_hot) | 6.6 uV at tt (calib, tt, schematic) | reported: at most 6.6 uV over tt and ff_hot (khc_review run, schematic) |
| R5 | full scale and headroom budgeted at different currents | `benches/fullscale.sp` prints VG and vg_headroom_v = VDD - 0.2 V - VG at code +-255, 100 mV (row `r5_vg_headroom` at tt, ss_hot, ss_cold); `benches/linereg.sp` prints VG at 100 and 140 mV | VG 0.639 V, headroom 0.361 V (fullscale, tt, schematic) | met: headroom at least 0.138 V (ss_hot) over tt, ss_hot, ss_cold (khc_review run, schematic) |
| R6 | sense loop not Kelvin-connected; C-only extraction hides it | Kelvin lines are separate nets in khc_core (VSD tap, KGND from M4's source star) with estimated resistance in khc_analog; fullscale at ff_cold on the extracted core, rc against c | - | comes with the drawn core (listed in signoff/pending) |
| R7 | reset at full scale opens the coil path | `benches/review/r7_reset.sp`: reset at code +255 and at code -255, VDD falling to 0 in 100 ns at code -255, with the logic's lines driven as rtl/khc_cal.sv drives them (CAL and BAL up, word cleared at once); node extremes of COILA, COILB, FOOT (rows `r7_node_min`, `r7_node_max` at tt, ss_cold, ff_hot) | -0.114 ... +0.910 V (r7, tt, schematic); the highest is COILB when VDD is lost, held by the clamps to VBR | met: -0.169 ... +0.984 V over tt, ss_cold, ff_hot (worst at ss_cold; khc_review run, schematic) |
| R8 | start-up and CAL exit not sequenced | `benches/review/r7_reset.sp` (peak coil-winding current after the CAL exit at code 0 that follows a reset from code 255, row `r8_cal_exit_peak`); `benches/review/r8_bias_late.sp` (IBIAS 10 us after RST_N, with the logic: trim word and TRIMSAT, rows `r8_bias_late_word`, `r8_bias_late_trimsat`); `benches/review/r8_vbr_step.sp` (VBR 0 -> 140 mV at code 255, row `r8_vbr_step_peak`); `benches/settle.sp` (reversal, row `r8_reversal_peak`) at tt and ff_cold; the VG limit is the current limiter in khc_ota | CAL-exit peak 66.9 uA; VBR-step peak 23.7 mA; reversal peak 22.9 mA (winding; 25.2 mA for 3 ns at the pins, the 20 pF across the coil); with IBIAS late the word came out 1 against 0 and TRIMSAT stayed low (all tt, schematic) | the late-IBIAS word differs by one LSB: unmet, in signoff/pending; met: CAL-exit peak 66.9 uA (tt), VBR-step peak 24.1 mA and reversal peak 23.4 mA (worst at ff_cold) (khc_review run, schematic) |
| R9 | CI time | the whole CI once, with each configuration's time (printed by .ci/run) | 47 minutes on 8 cores in a clean clone with an empty HOME: khc_review 815 s, khucoilbias 1994 s (its 30 calibration transients with the logic in co-simulation dominate; the fault's rerun 55 s) | above the 30-minute aim; the calibration transient is the one to shorten |

The second review of the plan (cases found by reading the specification and
the plan) is entered in `doc/design_review.rst`.
