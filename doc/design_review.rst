Design review
=============

The plan of khucoilbias was reviewed before any circuit existed, by reading
and hand analysis, in two rounds: R1-R9 on the first plan, R10-R14 on the
plan for the corners, the drawn core, the model and the logic. A later case
(case 1) was found by reading the specification against the built circuit.
Two later rounds, on the built circuit (R15-R20) and on the plan of the
model, the logic bench and the datasheet (R21-R25), are in the last section.
Each finding below has its failing case, its severity, the fix or the reason
for none, and the run that shows it, with its figure. The short runs are rows
of ``signoff/khc_review.toml`` at the corners each finding names. Unless a
row says otherwise, figures are from the schematic netlist (the core is not
drawn yet) with nominal devices.

Severity: *high*, a locked row of the specification fails; *medium*, a row
holds with little margin or only at some corners; *low*, a figure of the plan
is off without moving a row.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 35

   * - #
     - failing case
     - severity
     - fix
     - run and figure
   * - R1
     - Loop compensated for the smallest loop gain: at code 255 the pass
       device's beta reaches 0.11-0.2 at tt and ff, so a 1.5 MHz OTA puts
       the crossover on the coil and pass-gate poles (PM below 48 deg).
     - high
     - OTA GBW 0.3-0.4 MHz (small input-pair current, Miller Cc with a
       nulling resistor), second-stage gm above 4 mS for the gate pole.
     - ``loop`` at tt, ff_cold, ff_hot (row ``r1_pm_code255``) and
       ``review/r1_pass.sp`` (row ``r1_beta_code255``, reported):
       PM 75.1 deg at code 255 and 90.1 deg at code 1 at tt; 76.4 and 75.3 deg at code 255 at ff_cold and ff_hot (loop, schematic). Met.
   * - R2
     - A sign-and-magnitude SAR leaves a full trim LSB on one side: 127 uA
       at code 0 for a 70 uV offset at R4 = 0.55 ohm.
     - high
     - Half-LSB cell on during the search; trim LSB 30-45 uV at every
       corner; the residual budget adds trim DNL, the output shift and the
       OTA noise at the decisions.
     - ``calib`` at every corner with 6 seeds (row ``zero_after_trim``):
       at most 21.7 uA over ff_hot, ss_hot and ss_cold with 6 seeds each, 7.0 uA at tt nominal (calib, schematic). Met where run; the trim's own step error, a later finding (T1 below), is met since. The logic bench (``logic``, row ``logic_failures``,
       Icarus, model with tt's trim) sweeps the offset over +-3 LSB in
       0.1-LSB steps and the whole trim range in 0.25-LSB steps at 0.8, 1
       and 1.2 MHz: every residual within 0.5 LSB plus the trim's step
       error (0.52 LSB), no failure. ``make calsweep`` repeats it every
       0.01 LSB with the trim of tt, ss_hot, ff_cold and ff_hot: worst
       residual 0.500 LSB in each, no failure (``runs/calsweep.txt``). Met
       there; the whole CI run of commit 1b6be2a misses the row at ss_cold,
       mismatch sample 5: 81.4 uA (calib, extracted; ``signoff/pending``).
   * - R3
     - The open OTA is too slow to leave a rail for a small residual: the
       comparator reads the previous bit's sign.
     - high
     - Each bit starts from a balanced first stage (BAL); the comparator
       fires 2 us after the release.
     - ``review/r3_calstep.sp``, residual +1.9 LSB then -0.1 LSB, at tt,
       ss_hot, ss_cold (row ``r3_resolved``): both decisions right at tt, ss_hot and ss_cold with the auto-zeroed comparator; VG moves +24.5 / -1.06 mV (tt), +25.2 / -0.89 mV (ss_hot) and +31.3 / -2.45 mV (ss_cold) in the 2 us after each release (r3, schematic). Met.
   * - R4
     - Calibrated at mid-supply but run at the pass threshold: a shift of
       5-10 uV, more where the gain falls below 0.25 V.
     - medium
     - The comparator's reference and the balance target are VG0, the gate
       voltage of a replica pass unit at half a coil LSB; A0 held down to
       VG0 at ff_hot.
     - ``calib``, V(VS) - V(VR) at code 0 after the calibration, at tt and
       ff_hot (row ``r4_vs_vr_code0``, reported): 6.2 uV at tt, 1.3-18.5 uV at ff_hot over 6 seeds (calib, schematic). Reported.
   * - R5
     - Full scale and headroom budgeted at different currents: the loop
       must hold 20.4 mA at ss_hot, 100 mV, with the gate out of the OTA's
       high-gain range.
     - high
     - One nominal (20.1 mA: unit 394 nA, N = 200); headroom sized at
       20.4 mA with VG at most VDD - 0.2 V; IBIAS source shunt 100 Mohm;
       benches print VG.
     - ``fullscale`` at tt, ss_hot, ss_cold (row ``r5_vg_headroom``):
       VG 0.639 V, 0.361 V of headroom at tt (fullscale, schematic). Met at tt; ss_hot and ss_cold run in CI.
   * - R6
     - The sense loop is not Kelvin-connected, and capacitance-only
       extraction hides exactly the shared metal (10 mohm is 1.8 % of full
       scale).
     - high
     - VS taken by a current-free line at the centroid of M4's drains;
       M3's source, the OTA's reference and the DAC dump on a current-free
       line from M4's source star; the loop's metal stated beside the
       drawn wires.
     - ``signoff/khc_core.toml``, row ``r6_ratio_ff_cold``: the ratio N
       at full scale, ff_cold, on the drawn core's rc extraction, within
       +-0.4 %: -0.066 % (ratio, ff_cold, extracted). Met. The benches of
       the whole regulator simulate the core's capacitance extraction
       (its parallel fingers merged by ``scripts/merge_parallel.py``).
   * - R7
     - Reset at full scale opens the coil path: 20 mA into an open node
       of about 30 pF, some 11 V on 1.5 V devices; VDD loss does the same.
     - high
     - Make-before-break sensed from the gate nodes; CAL does not force
       the pass off; clamps from COILA, COILB, FOOT to VBR that need no
       VDD.
     - ``review/r7_reset.sp`` at tt, ss_cold, ff_hot (rows ``r7_node_min``,
       ``r7_node_max``, within -0.7 ... +1.5 V): -0.11 ... +1.06 V at tt
       (r7, schematic) with the clamps of the later change C2. Met at tt;
       ss_cold and ff_hot run in CI.
   * - R8
     - Start-up and CAL exit not sequenced: a search before IBIAS is
       valid ends at a rail; stale charge at the CAL exit surges; VBR
       arriving with VG at its rail drives the coil towards 60 mA.
     - high
     - The search waits for BIAS_OK; TRIMSAT; RST_N synchronised; CAL
       exits with VG at VG0; a coil-current limiter in the OTA.
     - ``review/r7_reset.sp`` (row ``r8_cal_exit_peak``),
       ``review/r8_bias_late.sp`` (rows ``r8_bias_late_word``,
       ``r8_bias_late_trimsat``), ``review/r8_vbr_step.sp`` (row
       ``r8_vbr_step_peak``), ``settle`` (row ``r8_reversal_peak``):
       CAL-exit peak 20.7 uA at tt; late IBIAS gives the same trim
       correction (0 LSB apart) with TRIMSAT low. With the limiter of C4,
       VBR-step peak 24.72 mA at ff_cold (r8vbr, schematic); reversal peak
       24.43 mA at ff_hot and 24.72 mA at ff_cold (settle, extracted). With
       the limiter of C5: VBR step 23.40-23.82 mA at tt and ff_cold (r8vbr,
       schematic), reversal 21.7-24.0 mA over the five corners (settle,
       extracted), both from the whole CI run of commit 0494eb9. Met.
   * - R9
     - CI time: 50 fullscale runs, 30 calibration transients with the
       logic, the sweep, the model, the flow and the core's checks.
     - medium
     - CAL exits near VG0; the calibration transient stops once the
       code-0 current is shown; each configuration's time is printed.
     - The whole ``.ci/run``, with each configuration's time and its five
       slowest runs: 26 minutes 44 seconds on 8 cores on a clean clone of
       commit 1947d34 (khucoilbias 1124 s, khc_review 375 s, khc_core 71
       s; 30 minutes 42 seconds for commit ad6e72a), with the code sweep
       at 1.5-2 minutes a corner and the drawn core's extraction in the
       regulator's benches. Not met against R12's 20 minutes, set before
       the model, the logic bench and the flow; CI's aims since are in R20.
   * - R10
     - Capacitance-only extraction merges every piece of a net, so a VS
       tap moved to the bus end changes neither LVS nor any figure.
     - high
     - The drawn core's own R6 row runs on an rc extraction; the benches
       of the whole circuit keep c.
     - The layout fault ``vs_tap_at_bus_end`` (``signoff/khc_core.toml``)
       moves the VS tap to the end of the drain bar: the rc row reads
       -3.45 % (ratio, ff_cold, extracted). Caught.
   * - R11
     - The circuit fault that patches ``design/khc_sense.spice`` is not
       simulated once the core has a layout key.
     - medium
     - Move the fault to a block that stays schematic.
     - The faults check of ``signoff/khucoilbias.toml``: the fault now
       patches ``design/khc_dac.spice`` (the reference diode with the
       unit's finger width, ``dac_reference_width``) and is aimed at
       ``gain_typical``: 18.9 mA at code 255 at tt, a gain error of 5.5 %.
   * - R12
     - Cutting CI time before the extracted core, the model, the logic
       bench and the flow are in leaves no room for them.
     - medium
     - CI time is cut last in the core work, to at most 20 minutes.
     - ``.ci/run``'s printed times: 28 minutes 52 seconds (see R9), above
       the 20 minutes that leave room for the model, the logic bench and
       the flow. Open against those 20 minutes; the 30 calib transients
       on the extraction took 4784 s of it. CI's aims since, 30 minutes
       and 200 CPU-minutes on 8 cores, are in R20.
   * - R13
     - A model whose ratio N is typed in, or fitted to the run it is
       compared with, agrees by construction.
     - high
     - N and R4 from a run of the drawn core; the comparison run feeds no
       parameter.
     - Comes with the model (``model_agreement``, in ``signoff/pending``).
   * - R14
     - A circuit fault in a block moves the model with it, so
       ``model_agreement`` cannot catch it.
     - medium
     - A project row on a model figure (its worst DNL at tt) at which the
       second circuit fault is aimed.
     - Comes with the model (in ``signoff/pending``).
   * - case 1
     - A trim that ends too negative passes the code-0 row: the pass only
       sinks, so a negative residual gives 0 uA at code 0 however large.
     - high
     - The calib bench also measures code 4 after the calibration and
       prints as ``i0_ua`` the larger of ``|I(0)|`` and ``|I(4) - 4 x
       78.43 uA|``.
     - ``calib`` (row ``case1_code4_error`` at tt): 7.0 uA at tt (calib, schematic). Met.

Later changes to the architecture
---------------------------------

Changes made after the plan that alter the architecture were reviewed the
same way before they were kept. Each is listed here with what the review
found.

The second column names the change, the fourth what was done about the
finding. The runs of the last column are schematic unless they say
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 20 30 7 38

   * - #
     - change
     - failing case
     - severity
     - fix and run
   * - C1
     - khc_comp: an auto-zeroed preamplifier ahead of the StrongARM (its
       first cut's 15.5 mV offset sigma moved each decision by about 1.2
       trim LSB)
     - None found: the preamplifier's headroom at the five corners (0.23 V
       at ss_cold), its gain (4.9-8.9), the storage plates with VG at
       either rail, and the clock and AZ sequence of the logic were checked.
     - -
     - Decision error 0.32 LSB at ss_hot (4 sigma of the offset after the
       auto-zero, 0.82 mV over 20 seeds, and VG's move), in
       ``design/khc_comp.spice``.
   * - C2
     - khc_hbridge: a smaller clamp (reviewed as the kit's pad diode,
       kept as one 150 x 150 um dpantenna a node after the pad diode's
       model failed at ff_cold and ss_hot), and FOOT held at VBR in
       freewheel by a switch released through an RC of about 1 us
     - None found: the clamp's forward voltage at 20 mA and -40 C, the
       n-well's reverse bias, the switch in reset, CAL exit, with VG at
       either rail and its leakage in run were checked.
     - -
     - R7's rows and ``r8_cal_exit_peak`` (see R7 and R8);
       ``ring_after_done``, the coil current's peak-to-peak 5-7 us after
       DONE: 0.03 uA at tt (calib), against +-40 uA at 3.7 MHz with the
       first cut's clamps. The dpantenna clamp takes 20 mA at 1.06 V at
       -40 C, 0.0225 mm2 and 18 pF a node (khc_hbridge_dio.sp).
   * - T1
     - khc_ota: PMOS trim units (one 0.3/18 um finger at 0.8 nA) and their
       reference, fed from the folding-sink bias
     - The step at the trim's major carry (words 31 to 32) is off by up to
       0.70 LSB at ff_cold (12 seeds); if the offset falls in that step,
       the residual reaches 1.2 LSB, some 62 uA at code 0 at R4 = 0.55 ohm,
       about 81 uA with the comparator's error and the output shift.
     - medium
     - Met. Units of 0.6/36 um (four times the area at the same W/L) and
       a diode of 0.6/18 um fingers at 410 nA, so that the trim currents
       still settle within 1 % 8.2-10.8 us after IB arrives
       (khc_ota_trimstart.sp, five corners, schematic). Row
       ``ota_trim_dnl`` (at most 0.25 LSB, tt and ff_cold, 6 seeds): 0.14
       LSB at tt and 0.20 LSB at ff_cold, from 0.30 and 0.38 LSB (otadnl,
       schematic); trim step 27.6-45.9 uV over its six corners (otatrim,
       6 seeds each, schematic).
   * - T2
     - khc_ota: the same trim
     - The trim LSB at ff_cold is 27.6-30.1 uV, so the range is 1.74 mV
       against the plan's 1.9 mV.
     - low
     - Kept: the offsets seen before trim lie within -0.66 ... +0.81 mV
       (calib, 6 seeds at ff_hot, ss_hot and ss_cold), inside the range
       with a factor of 2. The trim step stays within a factor of 1.5 of
       tt's over the corners (row ``ota_trim_step``).
   * - K1
     - khc_core in its Kelvin form: the drain bus and the replica's source
       line inside the core, the estimated loads they carry dropped from
       khc_analog
     - While the benches simulate the core's schematic, the gate line's
       0.2 pF and the 3 mohm drain bus were simulated nowhere.
     - low
     - The regulator's benches now simulate the drawn core's extraction,
       which carries the gate line, so its estimated 0.2 pF left
       khc_analog; the drain bus, outside the sense loop, has no node in
       the schematic and costs 60 uV of headroom (stated there).
       Open: ``signoff/khc_review.toml`` still simulates the core's
       schematic, so its runs now have no gate-line load at all.
   * - C3
     - khc_comp: the preamplifier's loads halved to 75 kohm (two 150 kohm
       rhigh in parallel), its tail doubled to 8 uA and its pair widened to
       40/1 um, with the 0.5 pF output capacitors kept
     - With VG stored 50 mV from VG0 after a 51 mV jump as AZ rose, the
       1 mV decision after the release came out reversed at ss_cold and at
       the crossings ff_cold_wcs and tt with wcs passives at -40 C (4 wrong
       reads each, khc_comp_tr.sp). The outputs settled with about 0.25 us
       (150 kohm, made larger by wcs and cold, against about 1 pF), so they
       were still up to 10 mV off at the end of the 1 us of AZ and went on
       into the stored plates.
     - medium
     - The same gain and output level at half the time constant: a 99 mV
       jump is within 0.2 mV at the release at every corner and crossing
       (khc_comp_az.sp), and khc_comp_tr.sp reads every decision right at
       the five corners, the four crossings and tt at wcs and -40 C. Row
       ``comp_far_decisions`` (``review/comp_settle.sp``, VG0 from
       khc_bias, four decisions stored +-50 mV after 49-99 mV jumps, at
       most 0 wrong reads) at ss_cold and at the new corner ff_cold_wcs: 0
       of 8 at both (compsettle, schematic), against 8 of 8 with the first
       cut's sizes run by hand. The block draws 1.7-5.8 uA more while CAL
       is high (9.75 uA at tt). Decision error 0.22 LSB at tt and 0.25 LSB
       at ss_hot; at ff_hot 0.39 LSB with tt's offset and 0.61 LSB with its
       own (1.19 mV sigma, the same as the first cut's), which was open.
       ff_hot budget: the offset there came mostly from the StrongARM's
       cross-coupled pairs and then its input pair (khc_comp_os.sp,
       mos_ff_mismatch, VG0 0.127 V, one group at a time, schematic), and
       two larger latches did not lower it. The cause was the latch's tail,
       switched straight to VDD, which ran its input pair at about 1.0 V of
       VSG at ff_hot. With the tail limited to about 6 uA from the
       preamplifier's bias the offset at ff_hot is 0.52 mV sigma (0.56 mV at
       VG0 0.127 V) and the sum 0.34 LSB (0.36 LSB), so ff_hot is met;
       0.14 LSB at tt and 0.18 LSB at ss_hot (khc_comp_os.sp, seeds 1-20,
       schematic; doc/khc_comp.md).
   * - L1
     - khc_core drawn and simulated from its capacitance extraction in the
       regulator's benches
     - The wiring coupled the calibration's switching lines into the
       OTA's first stage: at BAL's release VG moved by -47 mV at zero
       residual (khc_comp_decision.sp, tt, extracted) against +0.23 mV on
       the schematic, and zero_after_trim missed in 24 of 30 calib runs
       (19.7-241 uA, extracted).
     - high
     - The switching lines on the outer spines behind the VDD and VSS
       spines, and behind each row's supply track in the channels
       (``layout/khc_core.py``). VG's move at zero residual +3.0 mV (0.24
       LSB); calib at tt, 6 seeds: 6.0-58.8 uA (extracted). The other
       corners run in CI.
   * - C4
     - khc_ota's current limiter: its reference as 7 fingers of M3's kind
       at 8 uA (was 28 at 2 uA), its comparator with a 64/8 um pair, a
       4/8 um mirror and an 8 uA tail (was 8/1 um, 2/1.5 um, 3.9 uA), and
       a stronger pull-up of LE
     - Each reference finger's gate current (about 14 nA at ff_hot) lifted
       the 28-finger stack 10 % above M3's resistance, so the trip sat at
       1.22 x full scale there and the reversal peaked at 25.8 mA (settle,
       ff_hot, extracted). With that mended, the comparator's 2-3 mV
       offset against a 1.4 mV margin left full scale at 13.3-14.2 mA in 3
       of 10 samples at ff_cold (fullscale, extracted).
     - high
     - Trip at 1.09-1.13 x full scale over the corners (khc_ota_limdc.sp),
       offset 0.67-0.99 mV sigma (khc_ota_limos.sp, seeds 1-20); full
       scale 19.85-20.21 mA in all 50 samples of the whole CI run of
       commit ad6e72a (fullscale, extracted); peaks in R8. The trip's mean
       margin was 1.5 sigma of its spread at ff_cold against 4, and larger
       comparators were slower than the peak limit allows
       (``doc/failures.md``); the limiter was rebuilt in C5, which mends it.
   * - C5
     - khc_ota's current limiter in two paths: a demand clamp that shunts
       the DAC's excess from VR above VRL (now 7 1/3 fingers, 1.13-1.18 x
       full scale), and a surge path that trips when VS runs 1.1-1.7 mV
       above VR and pushes VG down no further than a pass replica's gate
       voltage at 1.14 x full scale; its rows and spines drawn after the
       OTA's
     - The comparator of C4 held a demand above its trip as a relaxation
       oscillation of about 20 us (mean 6-8 mA, 24.5 mA peak to peak; r24,
       ff_cold), cut every caught surge to zero through the bridge clamps,
       and its trip lay 1.5 sigma of its offset above full scale at ff_cold
       (design review R24 and R19).
     - high
     - Rows ``r24_hold_mean`` and ``r24_hold_ripple``: 23.07 mA and 0.01 uA
       at ff_cold, 23.83 mA and 0 uA at ff_hot (r24, schematic core, the
       demand stepped in at 5 us). R19: full scale at ff_cold with both
       paths' offsets forced to -4 and +4 sigma is 20.068 mA, as without
       them (fullscale, a copy of khc_ota with offset sources, schematic
       core); offsets 0.22 mV sigma (clamp, margin 7.8 sigma) and 0.19 mV
       sigma (surge, 5.7 sigma from VR) at ff_cold (khc_ota_limos.sp, seeds
       1-20). Peaks: VBR step 23.40 mA at tt and 23.82 mA at ff_cold
       (r8vbr, schematic core); reversal 23.04, 23.97, 21.71 and 23.25 mA
       at tt, ff_cold, ss_hot and ff_hot, least current after the catch
       17.07, 18.45, 14.92 and 15.56 mA, settling in 16.8, 11.9, 42.0 and
       15.3 us (settle, extracted). Phase margin at code 1 and 255: 90.1
       and 74.9 deg at tt, 90.0 and 76.2 deg at ff_cold (loop, extracted).
       The OTA draws 243.9 uA at tt (khc_ota_ac.sp), the IP 365.8 uA
       (power, tt, extracted); the core is 0.359 mm2.

Third and fourth rounds: the built circuit, the model, the logic and the datasheet
------------------------------------------------------------------------------------

The third round read the netlists, the logic and the pending list of the
built circuit, with short runs of copies (R15-R20); the fourth read the plan
of the model, the logic bench and the datasheet (R21-R25). Figures are from
the runs named in the last column, on the netlist that they name.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 35

   * - #
     - failing case
     - severity
     - fix
     - run and figure
   * - R15
     - BIAS_OK falling for a few us during the search, with a starved
       comparator answering one way, left the word up to 9.6 LSB off with
       DONE raised.
     - high
     - A fall of the synchronised BIAS_OK before DONE returns khc_cal to
       its wait state (CAL and BAL high, word zero); the search restarts
       once BIAS_OK is back.
     - The logic bench (``logic``, rows ``logic_failures`` and
       ``logic_checks``, Icarus around the model's DC form with tt's
       parameters) drops BIAS_OK around every decision with the comparator
       starved low and high, bounces it and delays it, at 0.8, 1 and 1.2
       MHz: 0 failures in 33744 checks, against 2361 failures on the
       earlier RTL. The planted fault ``cal_bias_drop_search_only`` (the
       restart during the search only) gives 120. Met.
   * - R16
     - The balance loop (OUT, balance pair, Y1, second stage), closed while
       BAL is high, had no stability run.
     - medium
     - Its loop gain, broken at the balance pair's input, at tt, ss_cold and
       ff_hot. It shows 33.9 deg at ss_cold, where Cc's series switch
       barely conducts and Cc leaves Y1. A 1 uA balance tail gave 50.2 deg
       but moved the balance point at ff_hot and broke the calibration
       there, so the 4 uA tail stays (``doc/failures.md``).
     - ``review/r16_bal_loop.py`` (rows ``r16_bal_pm``, at least 45 deg,
       and ``r16_bal_settle``, reported): 49.6 deg at tt, 33.9 deg at
       ss_cold, 78.7 deg at ff_hot; a 200 nA step at the folding node
       settles within 2 % in 0.22-0.78 us (r16, schematic, whole CI run of
       commit 0494eb9). Crossover 14-38 MHz (r16 by ``signoff sim`` at the
       three corners, before C5; 38 MHz at ss_cold after it). Open: in
       ``signoff/pending`` with three attempts.
   * - R17
     - The coil-node clamps (p+ in an n-well at VBR) form a vertical PNP to
       the substrate; a reset at full scale sends part of the flyback into
       VSS, which the kit's diode model does not show.
     - medium
     - The datasheet states it, not simulated, with where the clamps must
       sit (away from the core, inside a substrate-tie ring).
     - ``doc/datasheet.md``, section on the clamps and the substrate
       current. Not simulated.
   * - R18
     - Figures an integrator needs were not shown: the VDD rejection of the
       coil current, the settling of a one-LSB step at low codes, how full
       scale follows IBIAS.
     - low
     - Reported rows of the project's own and datasheet entries.
     - ``review/vdd_rej.sp`` (row ``r18_vdd_rejection``, reported, every
       corner): 57.3 uA/V at tt, 70.5 at ss_cold, 48.2 at ss_hot, 61.1 at
       ff_cold, -10.2 at ff_hot (vddrej, schematic, whole CI run of commit
       0494eb9). The one-LSB steps are the model bench's transistor
       run at tt (``model``, row ``model_lsb_step``): code 0 to 1 reaches
       0.5 and 0.1 LSB after 604 and 1038 us, code 1 to 2 after 124 and
       328 us (lsbstep, extracted). Full scale follows IBIAS one to one;
       the datasheet gives the IBIAS accuracy it needs. Reported.
   * - R19
     - The current limiter's trip lay 1.5 sigma of its own offset above
       full scale at ff_cold, so that 1-2 % of parts lose full scale.
     - medium
     - The limiter in two paths (C5): a demand clamp whose offset lowers
       full scale only by a fraction of it, and a surge path that never
       acts at DC.
     - Full scale at ff_cold with both paths' offsets forced to -4 and +4
       sigma: 20.068 mA, as without them (fullscale, a patched copy of
       khc_ota, schematic core); it first falls below 19.5 mA at -2.5 mV on
       the clamp (11 sigma). Met; the pending row ``limiter_margin`` is
       gone.
   * - R20
     - CI's CPU time: 40 minutes on 8 cores and 264 CPU-minutes before the
       model, the logic bench and the flow; a 2-core machine would pass
       CI's limit.
     - medium
     - CI prints its CPU time; the calibration transient starts in the
       reset state and ends 1 us after DONE (its ringing row has a deck of
       its own); r8_bias_late runs at ngspice's own trtol; the model bench
       runs no whole-regulator transient but R23's.
     - ``.ci/run``'s printed times: 25 minutes 36 seconds and 166.1
       CPU-minutes on 8 cores for the whole run of commit 1b6be2a, with
       the model, the logic bench, the flow and the rebuilt limiter in
       (31 minutes 25 seconds and 211.9 CPU-minutes for commit 0494eb9).
       calib at tt 107 s against 140 s before the change (calib,
       extracted); r8_bias_late 200 s against 388 s. Met against CI's
       aims of 30 minutes and 200 CPU-minutes on 8 cores.
   * - R21
     - A model with N typed in, no R4, no residual and tt's DAC weights at
       every corner stayed within 0.04-0.11 % of the transistors at code
       255: model_agreement alone could not fail.
     - high
     - N from the difference of two core operating points at codes 16 and
       64; a row on codes +-1 and +-4 after trim, and +1 and +4 at a second
       trim word 8 units lower, with the transistors' words as the model's
       state.
     - ``model`` (row ``model_lowcode``, at most 0.25 LSB, every corner):
       0.008-0.113 LSB, and model_agreement 0.0003-0.027 % (model and
       extracted core, five corners, whole CI run of commit 0494eb9);
       ``runs/model_corner_swap.txt``: with tt's parameters at ff_cold the
       row reads 0.77 LSB while model_agreement stays at 0.15 %. Met.
   * - R22
     - CI budget: the model bench, R18's runs, the flow, the logic bench and
       two faults add 50-60 CPU-minutes.
     - medium
     - R18's step run at tt only with steps of up to 1 us; no
       whole-regulator transient in the model bench otherwise.
     - In the whole CI run of commit 0494eb9: the model bench 802 s over
       its 15 runs (tt with its transient, four corners, ten samples), the
       logic bench 5 s, the flow 76 s, the three faults of khucoilbias 214
       s, R18's VDD runs 140 s. See R20.
   * - R23
     - A model with one fixed pole settles a one-LSB step at code 1 four
       times faster than the transistors, whose pass device works in weak
       inversion.
     - medium
     - The model's crossover follows the pass current; it clips at zero and
       integrates VG back from its rail.
     - ``model`` at tt (row ``model_lsb_step``, within 20 %): 6.0 % (641
       and 1073 us in the model against 604 and 1038 us from code 0 to 1;
       124 and 328 us from 1 to 2 in both). Met.
   * - R24
     - Where the limiter held the DC current, no run showed that second
       loop's stability.
     - high
     - A row with the demand at 1.2 x full scale and IBIAS fixed, at
       ff_cold and ff_hot; the limiter of C4 failed it (a relaxation
       oscillation of 20 us) and was rebuilt (C5).
     - ``review/r24_limit_hold.sp`` (rows ``r24_hold_mean``, 19.5-25 mA,
       and ``r24_hold_ripple``, at most 78 uA): 23.07 mA and 0.01 uA at
       ff_cold, 23.83 mA and 0 uA at ff_hot (r24, schematic core, whole
       CI run of commit 0494eb9); fullscale prints LE. Met.
   * - R25
     - The plan's model put the residual outside the sign and let the pass
       source current: 0.86 LSB off at code 1 with SIGN = 1.
     - high
     - ``|I| = max(0, N x sum + v_res / R4)``, the sign outside.
     - ``model`` (row ``model_lowcode`` covers codes -1 and -4): see R21.
       Met.
