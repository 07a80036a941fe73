# Design failures

Each failure met while building khucoilbias: what failed, its cause, its fix.
Figures name the deck and corner that showed them.

## Circuits

### khc_sense: replica ratio spread above budget at L = 0.3 um
- Failed: a 10-sample mismatch run of the replica M3 alone (W = 5.2 um,
  L = 0.3 um, 100 uA, tt) gave sigma 0.59 % of R3; the budget for the ratio
  is 0.35 %.
- Cause: the replica's threshold mismatch over its overdrive, on an area of
  1.6 um2.
- Fix: L = 0.6 um for M3 and M4 (same R3 and R4, 3.6 times the replica's
  area); the same run gave sigma 0.33 %.

### khc_ota: open-loop gain 94.1 dB
- Failed: A0 below the 95 dB target (an earlier cut of khc_ota, tt, schematic;
  that cut's deck was not kept).
- Cause: the folding nodes sat at 0.15 V, where the NMOS current sinks are
  nearly in triode (gds 6 uS).
- Fix: a one-transistor booster on each cascode gate, which also lifts the
  folding nodes to 0.23 V, and longer devices: 97.6-109.9 dB over the output
  range at tt (benches/blocks/khc_ota_a0.sp, tt, schematic).

### khc_ota: input noise 20.5 uV rms
- Failed: the 15 uV rms target (1 Hz-30 kHz, .noise, tt, an earlier cut;
  that deck was not kept).
- Cause: flicker noise of the small booster loads (0.15/1 um) and mirrors.
- Fix: larger gate areas: 13.4 uV rms (benches/blocks/khc_ota_ac.sp, tt,
  schematic).

### khc_ota: half-LSB cell at 0.69 LSB
- Failed: the half cell gave 0.69 of a trim unit instead of 0.5 (an earlier
  cut, operating points, tt; that deck was not kept).
- Cause: a single 36 um long device does not give half a unit's current,
  because of the halo implants near its ends.
- Fix: two unit fingers in series: 0.487 LSB (benches/blocks/khc_ota_trim.sp, tt).

### khc_ota: a residual of -0.1 LSB not resolved in 2 us
- Failed: in the calibration step (+1.9 LSB, then -0.1 LSB) OUT was still
  above VG0 2 us after BAL fell (transient, tt).
- Causes: the OTA's VG0 copy drew 508 nA instead of 394 nA (a narrow 0.2 um
  PMOS, 8.5 mV high); the balancing amplifier's mirror had unequal drain
  voltages; switch charge injection kicked OUT by about 10 mV.
- Fix: the VG0 mirror resized, the balancing mirror at L = 4 um with
  matched drains, 0.3 um switches with half-size dummies: OUT crosses VG0
  1.15 us after BAL falls.

### khc_ota: loop gain 60-80 dB at ff_hot with mismatch
- Failed: the OTA's gain read from the loop's own error between codes 64
  and 255 (benches/review/ota_gain.sp, trim word 0, schematic) was 87.4 dB
  at ff_hot nominal and 60.0-79.9 dB over 6 seeds; 77.7-82.5 dB at tt with
  2 seeds.
- Cause: two devices of the first stage out of saturation. The input pair
  (bulk = CS) had 0.11-0.13 V of VSD, and its gds, mismatched, turned the
  15 mV common-mode step between the two codes into an offset change. The
  folding sinks (W/L = 0.2) needed 0.29 V of VDS at ff_hot, where the long
  NMOS VT is 75 mV, and sat at 0.13 V (gm/gds = 1).
- Fix: the pair's well tied to VDD (0.24-0.26 V of VSD), sinks at W/L = 4
  and 1.7 uA, booster 4/6 um and cascode 16/1 um: 86.9-88.1 dB at ff_hot
  (6 seeds), 102.7-118.4 dB at ss_hot (6 seeds), 108.3 dB or more at tt (6
  seeds). The stack under Y1 (0.24 V at ff_hot) still holds ff_hot under
  the 95 dB target.

### khc_ota: trim LSB 87-105 uV at ff_hot
- Failed: trim LSB 87.1-90.1 uV at ff_hot against 36.6 uV at tt
  (benches/blocks/khc_ota_ac.sp, schematic).
- Cause: the NMOS reference diode at 0.8 nA a finger had VGS = VDS = 22 mV
  at ff_hot, out of saturation, so its saturated copies carried 2.4 times
  the unit. A second error showed once the reference was fixed: the off
  0.13 um switches leaked about 1 nA each into the folding node at ff_hot,
  because the off units were dumped to a rail.
- Fix: PMOS units and a 128-finger PMOS diode (VSG 0.17-0.41 V), the
  reference current from a VBN copy, and a dump node held at X's level:
  29.1-44.6 uV over the five corners (benches/blocks/khc_ota_trim.sp).

### khc_comp: 1 mV decisions inverted
- Failed: +-1 mV decisions came out inverted at tt, each flipping the
  previous state; large inputs decided right (an earlier cut of khc_comp,
  transient, tt; fixed cut: benches/blocks/khc_comp_tr.sp).
- Cause: the StrongARM outputs drove the SR latch's NOR gates directly; the
  NOR inputs load the outputs with capacitance that depends on the held
  state, and that imbalance outweighed 1 mV.
- Fix: each StrongARM output drives one identical inverter, whose load does
  not depend on the latch state, and a NAND SR latch sits behind them.

### khc_comp: decisions off by about one trim LSB
- Failed: zero_after_trim at tt (79 uA, one sample), ff_cold (110 and
  154 uA) and ff_hot (111 and 222 uA) in a whole signoff run of the calib
  bench (schematic, six mismatch samples a corner).
- Cause: the StrongARM's 1/0.13 um input pair had an offset sigma of
  15.5 mV (benches/blocks/khc_comp_os.sp, 20 seeds, tt), and the open OTA
  moves VG by only 11-25 mV per trim LSB in the 2 us before the clock
  (benches/blocks/khc_comp_decision.sp), so each decision was off by about
  one LSB (sigma). At ff_hot the OTA's balancing amplifier also leaves VG
  14 mV below VG0 (nominal) and up to 50 mV (a mismatch sample), a further
  0.5 LSB or more against a fixed reference.
- Fix: an auto-zeroed preamplifier ahead of the latch. It stores its
  outputs while BAL is high, so the latch reads only how far VG has moved
  since the release, with the balance level, VG0 and the preamplifier's own
  offset cancelled.

### khc_comp: large decisions reversed by the latch's kickback
- Failed: with VG stored 50 mV below VG0 and then falling, the latch
  decided "risen" on every decision (calib bench, ff_hot, mismatch sample 1,
  first cut of the auto-zeroed comparator; trim word 127 against an offset
  of -1.27 mV).
- Cause: the storage capacitors' far plates are floating, and behind them
  the preamplifier's outputs are 150 kohm nodes of a few tens of fF. When
  CK rose, the latch's input gates took their channel charge from these
  nodes, and the gate that was further on moved up by more than the input
  difference, reversing it.
- Fix: 0.5 pF from each preamplifier output to VSS, so the kick is about a
  tenth of the input difference and cannot reverse it
  (benches/blocks/khc_comp_tr.sp, tt and ff_hot, with VG stored +-50 mV
  from VG0).

### khc_comp: no operating point with the storage plates floating
- Failed: the calib bench's first operating point found no solution at
  ss_cold (mismatch sample 1; gmin and source stepping failed), and so did
  the DC searches of benches/blocks/khc_comp_decision.sp and of the R3 run
  (benches/review/r3_calstep.sp) at ss_hot, with the auto-zeroed
  comparator's switches open.
- Cause: with AZ low the far plates of the storage capacitors connect to
  nothing but gates and an off switch, so at DC they float.
- Fix: the switches are driven by AZ or not EN, so the plates sit at VB
  whenever the block is off (run mode, every operating point of the calib
  bench); the decision deck holds AZ high through its DC searches, and the
  R3 run, which must search with BAL low, gives those DC points 1e-12 S from
  every node to ground. The same ss_cold sample then ran through (5.2 uA),
  and R3 resolved at tt, ss_hot and ss_cold.

### khc_dac: cascode bias out of saturation at ff_hot
- Failed: the input cascode fell to 56 mV of VDS at ff_hot (an earlier cut,
  DC, ff 105 C; fixed cut: benches/blocks/khc_dac_dc.sp).
- Cause: the cascode gate came from a low-density PMOS diode whose gate
  voltage rises with temperature while the cascode's falls.
- Fix: the cascode gate from a replica of one unit source and its cascode.

### khc_bias: mirror errors of 0.56-0.75 %
- Failed: IB_DAC 0.75 % high at ff_hot with a low-voltage cascode on both
  sides; 0.56 % off with a separate 1 uA replica for the cascode gate (earlier
  cuts, DC; fixed cut: benches/blocks/khc_bias_dc.sp).
- Cause: the long NMOS threshold is only 0.2-0.25 V, leaving no room for a
  low-voltage cascode; the replica's narrow fingers put the outputs 30 mV
  off the input node.
- Fix: stacked NMOS diodes at IBIAS, the outputs copying them finger for
  finger: +0.09 % at tt, -0.04...+0.20 % over the five corners.

### khc_bias: PMOS reference copy at 0.72 uA instead of 1 uA
- Failed: a narrow 3.6 um copy gave 0.61-0.80 uA over corners (an earlier
  cut, DC; fixed cut: benches/blocks/khc_bias_dc.sp).
- Cause: narrow-finger effects on the threshold.
- Fix: one 18 um finger at 5 uA, and the VG0 source's width trimmed.

### khc_ota: balance loop with 34 deg of phase margin at ss_cold (open)
- Failed: with CAL and BAL high, the loop that holds OUT at VG0 (OUT, the
  balance pair, XSWA, Y1, the second stage) crosses over at 14-38 MHz with
  a phase margin of 49.6 deg at tt, 33.9 deg at ss_cold and 78.7 deg at
  ff_hot, broken at XMAA's gate (review row r16_bal_pm, 45 deg; r16,
  schematic). A 200 nA step at the folding node overshoots by 161 % at
  ss_cold, but settles within 0.26 us.
- Cause: Cc was meant to compensate this loop, but in CAL its outer plate
  sits on VG0R, a diode node of about 86 kohm, and its inner plate reaches
  Y1 through XSWI, which barely conducts at ss_cold (1.08 V, -40 C), so Y1
  carries little more than XMD's gate.
- Tried: (1) a 36 x 36 um cmim (about 2 pF) on VG0R, on a copy: 34.4 deg
  at ss_cold (it did remove the slow tail of the step at ff_hot). (2) The
  balance tail from 4 to 2 uA, on a copy: 43.8 deg at ss_cold. (3) The tail
  at 1 uA: 62.4, 50.2 and 70.3 deg at tt, ss_cold and ff_hot, and R3's
  decisions stayed right at tt, ss_hot and ss_cold; but in the whole CI
  run the calibration at ff_hot reached 61-96 uA in all 6 samples, two
  above 78 uA (calib, extracted). The balance pair has a systematic offset
  from its mirror's unequal drain voltages (DA against Y1): at ff_hot it
  holds VG 14 mV below VG0 with 4 uA and 4 mV above it with 1 uA, and with
  the release's own kick of about +5.7 mV (r3 at ff_hot, which misreads
  the -0.1 LSB decision with either tail) the decisions there lean to the
  positive side. The tail went back to 4 uA; with the rebuilt limiter the
  calibration at ff_hot is 8.4-35.3 uA over seeds 1-6 (calib, extracted,
  signoff sim on a copy with the tail at 4 uA), and the whole CI run of
  commit 0494eb9 meets zero_after_trim at every corner (at most 58.5 uA,
  ss_cold sample 1).
- Open: the row stays in signoff/pending. The balance pair's offset and
  its release kick at ff_hot are what the next attempt must mend, so that
  the tail can be lowered.

## Drawn core (khc_core)

### Ratio 4.9 % low on the extracted core
- Failed: the coil current over the replica current came out at 190.3
  instead of 200 (benches/core/ratio.sp, ff_cold, the whole core
  rc-extracted, nominal; -3.4 % at tt); the schematic gives 200.09. The
  first cut with only the sense array drawn gave 190.2.
- Cause: the core's ports join M5's source (VSB), M4's drains (VSD) and
  the OTA's inverting input (INN) only at the level above, so in the
  extracted core the VSD pin is both the drain tap and the point where the
  20 mA enters. With the pin at the centroid, the current spreads from one
  TopMetal2 column through the comb, and about 40 mohm of shared drain and
  source metal sits in the sense loop (node voltages of the sense-only run:
  the M4 drains average 1.12 mV below the pin, M3's drain 0.83 mV below
  VR). Wider comb bars (20 um instead of 6 um) moved it only to -4.1 %.
- Fix: the Kelvin ports of khc_sense and khc_core. The pass device's
  source bar joins the drain comb's bar inside the core, the VSD pin is the
  tap at the centroid of M4's drains, and M3's source lands on its source
  stripe at the centroid. With the redesigned OTA the ratio is -0.065 % at
  ff_cold, -0.046 % at tt and -0.036 % at ss_hot (same bench, rc, nominal;
  the schematic gives +0.039 % and +0.024 % at ff_cold and tt), and
  -3.45 % at ff_cold with the tap moved to the bus end
  (tests/faults/khc_core_vs_tap.patch).

### Ratio -1.43 % with M3's source wired to the star
- Failed: with M3's source cut from its stripe and brought to the SSTAR
  pin by its own TopMetal1 line down the corridor (2.26 um x 44 um), the
  ratio read -1.43 % at ff_cold (ratio.sp, rc, nominal).
- Cause: the M4 sources sit above the star by the drop of the 20 mA in
  the source stripes and comb, about 0.2 mV, while M3's source sees only
  its own line's drop at the replica current. M3 then gets more drain
  voltage than the average M4 unit.
- Fix: M3's source stays on its stripe, where the local potential is the
  average of M4's sources (-0.014 %, same run, before the supply spines
  below). Only the OTA's reference (KGND) leaves the star by its own line,
  from a pad under the SSTAR pin.

### Ratio +0.20 % from the OTA's supply tracks
- Failed: after the OTA was redrawn for its new first stage, the ratio
  read +0.204 % at ff_cold (ratio.sp, rc, nominal) against +0.039 % on the
  schematic.
- Cause: each OTA row took its supply on a 0.3 um Metal4 track from the
  spine at its left end. The currents of the devices further along the row
  (the folding sinks, their bias diode, XMBC2 and XMTR in one row) dropped
  unequal voltages at the halves of the ABBA pieces, and in the pair's row
  the tail current did the same on CS: an input offset of about 40 uV.
- Fix: a Metal5 strap over each row's channel, joined to the supply track
  (to CS in the pair's row) by a via beside every terminal. The ratio moved
  to -0.069 % (same run), and to -0.014 % with M3's source fix above.

### Ratio moved 0.27 % when one bias device changed rows
- Failed: moving XMBC2 (the VBPC sink, fed from VBN) and XMTR out of the
  folding sinks' row into XMD's row moved the ratio from -0.014 % to
  -0.288 % at ff_cold (ratio.sp, rc, nominal).
- Cause: the OTA's VDD and VSS came down 0.4 um Metal5 spines from the
  pins at its top. The node voltages of that run put the OTA's VSS 8 to
  9 mV above its pin and VDD about 9 mV below, so every mirror whose
  halves sat in different rows ran on different supplies. XMBC2 in XMD's
  row lifted VBPC by 5.8 mV and the OTA's input offset by 42 uV. The
  -0.014 % itself was a drop of this kind that cancelled part of the
  sense metal's share.
- Fix: VDD and VSS on 4 um TopMetal1 spines beside the rows, with each
  row's Metal5 strap reaching under its spine through TopVia1. The OTA's
  VSS now sits 0.2 mV above the pin, the pair's inputs differ by 5 uV, and
  the ratio is -0.070 % with XMBC2 in its diode's row and -0.065 % in
  XMD's row (same run), so XMBC2 and XMTR stay in XMD's row, which saves
  12 % of the core's area.

### Latch-up distance in the PMOS trim array
- Failed: the kit's DRC flagged LU.a in 26 places: P+ diffusion more than
  20 um from an n-well tie in the trim array's 8-finger PMOS pieces
  (0.3/18 um fingers, about 150 um long) and in the input pair's first
  piece once a dummy stood before it.
- Cause: the trim sources became PMOS, and the row builder placed a tap
  only when 15 um had passed since the last one, before a device of any
  length.
- Fix: two-finger pieces (four to a group of eight) with a tap between
  each, and a tap before any device that would otherwise end more than
  36 um from the last one.

### Miller capacitor over the largest MIM allowed
- Failed: the kit's DRC flagged MIM.g on Cc drawn as one 81.6 um square
  cmim (6659 um2 against 5625 um2 for one device).
- Cause: the schematic's single cap_cmim of that size.
- Fix: two parallel cmims of 81.6 um x 40.8 um; LVS merges them into the
  schematic's one.

### Layout script: sizes read as metres
- Failed: KLayout grew to 20 GB building the OTA's long devices.
- Cause: integer sizes in the device table reached the PCells without a
  unit, so 30 (um) became 30 m.
- Fix: every size goes to the PCells as a string in um; only the finger
  count stays an integer.

## Top level and benches

### Reversal overshoot to 27.9 mA
- Failed: the reversal from code -255 to +255 peaked at 27.86 mA (settle,
  tt, schematic), above the design review's 1.25 x full scale (25 mA); a
  VBR step 0 -> 140 mV at code 255 reached 45.4 mA at tt and 54.7 mA at
  ff_cold (the limiter's block deck, khc_sense and khc_hbridge with ideal
  DAC and bias).
- Cause: while the coil current reverses (2-3 us), VS is low or negative,
  the OTA winds VG up to its rail, and once the current passes +20 mA the
  Miller OTA slews VG back down at about 0.2 V/us while the current keeps
  rising; with VBR absent at code 255 VG sits at its rail before VBR comes.
- Fix: a current limiter in khc_ota: a replica of M3's kind at 2 uA sets
  VRL = 1.11 x the full-scale VR; a fast comparator trips when VS exceeds
  VRL and an NMOS follower pushes current into Cc's inner plate, slewing VG
  down. Reversal peak 22.90 mA in the coil winding (settle, tt, schematic),
  settling 15.8 us; the limiter leaves the loop, the offset and the noise
  as they were (benches/blocks/khc_ota_ac.sp and khc_ota_loop.sp, tt,
  schematic).

### Limiter: leakage into Y1, early release, chatter, threshold drift
- Failed, in turn, in the limiter's block decks (tt, ss_hot, ff_cold): a
  PMOS switch into Y1 leaked 30-60 pA (offset +1.5...2.6 uV); OUT's swing
  kicked VBP by 20-40 mV through the output stage's gate, moving VRL and
  releasing the limiter early; current into Y1 passed the nulling resistor
  and its switch (6 kohm), so VG jumped back at release and chattered (25-28
  mA spikes); a narrow 0.84/1 um mirror moved the replica current +-5 % over
  corners; a symmetric comparator's mirror DIBL put the trip 5 mV off VRL.
- Fix: an NMOS follower whose gate sits 0.36 V below its source when idle;
  the limiter's sources take VBP through rhigh + cmim; injection into Cc's
  plate CB, with the follower's gate clamped to a replica of Y1's normal
  level; five stacked copies of the IB diode's own 5/1 um finger (within
  0.9 %); a 5-transistor first stage and a current comparator with a weak
  source.

### Calibration biased by a second VG0
- Failed: after the calibration by the logic the coil current at code 0 was
  47.1 uA and the code-4 error 48.1 uA (calib, tt, schematic, trim word 1
  against 0 from the static search).
- Cause: the OTA held OUT, while BAL was high, at its own copy of VG0
  (0.2517 V), while the comparator compares OUT with khc_bias's VG0
  (0.2648 V); in the 2 us after BAL falls the open OTA has a gain of about
  360, so the 13 mV between the two asked for a residual of about 36 uV
  before the comparator flipped.
- Fix: khc_ota takes khc_bias's VG0 as a port and balances OUT at it; its
  own copy now only holds Cc's outer plate in CAL.

### Icarus in d_cosim cannot run twice
- Failed: the calib deck's operating point followed by its transient left
  the logic dead ("This VVP simulation has already run and can not be
  reused"; mismatched XSPICE/co-simulator port counts 4/0 and 13/0).
- Cause: ngspice's ivlng runs one VVP simulation per session.
- Fix: the benches load a Verilator model of rtl/khc_cal.sv through d_cosim
  (benches/khc_cal_cosim.v, built by `make rtl` with ngspice's vlnggen).

### Loop gain read against the wrong reference
- Failed: the first loop deck read T = -V(VSK)/V(INN) = -39 (phase -180 deg)
  at code 1, tt, a loop that regulates.
- Cause: the coil current returns through the ground path that M4's source
  star shares with the replica, so VR moves with the loop (3 % of VS); with
  T near 400 the OTA's inputs move together and V(INN) alone is the wrong
  denominator.
- Fix: T = -(V(VR) - V(VSK))/(V(VR) - V(INN)), the return ratio at the
  OTA's differential input: 90.2 deg at code 1 and 75.4 deg at code 255
  (tt, schematic).

### .noise aborted after a converged operating point
- Failed: "doAnalyses: Too many iterations without convergence; noise
  simulation(s) aborted" (noise, tt).
- Cause: the noise input source named (VBR) had no AC value.
- Fix: a separate 0 V source with `ac 1`, not connected to the IP, names the
  input: 11.99 uA rms (tt, schematic).

### Operating point at code 0 does not converge
- Failed: the code sweep's operating point at code 0 failed (gmin and source
  stepping, then the transient operating point) after the trim search, tt.
- Cause: at code 0 the loop drives the pass gate to its lower rail with no
  current anywhere in the sense path.
- Fix: the sweep comes down to code 0 from code 1 as the last point of one
  DC sweep, which starts it from the solution at code 0.5 (benches/sweep.sp;
  11.5 uA at tt, schematic).

### A DC sweep over every code too slow for CI
- Failed: the sweep bench over codes 1-255 ran past signoff's 30-minute
  limit at every corner (signoff run, 5 corners); at tt about 87 codes were
  done after 18 minutes, ff_hot slower.
- Cause, as first read (corrected below): most points of the DC sweep fall
  back to gmin stepping, the calibration's comparator latch and the
  limiter's comparator being bistable or near it; quarter-code steps did
  not help (2.6 s a code).
- Fix, first: the CI bench measured codes 1, 2, 3, 4, 8, ..., 128 and 255
  and built every code from the bit weights; that estimate was refused at
  ss_hot and ff_hot, where the superposition missed the simulated code 255
  by 0.16 and 1.66 LSB.
- Fix, kept for now: one DC sweep from code 255 down to 0 in half codes
  after the trim search, each point starting from the one before, the
  code's bits moving linearly between neighbouring codes on the pins
  (benches/sweep.sp). About 9.5 minutes at tt with other simulations on the
  machine (0.001 LSB, gain error 0.49 %, schematic), but in a whole CI run
  the sweeps at ss_cold, ss_hot and ff_hot ran past an hour and the one at
  ff_cold stopped at code 109.5 with every node NaN. The bench now stops at
  40 minutes, so that CI ends in its time; those corners stay open.
- Cause, found since: a DC step that turns a DAC bit on in one jump fails
  Newton. In a deck of the DAC alone with ideal biases the iterates put NaN
  on a unit's cascode node, and a single unit with its two drivers shows the
  same (operating point at code 1 from scratch: 16 iterations; the step from
  code 0 to 1: a gmin stepping). ngspice then falls back on dynamic gmin
  stepping, which starts again from zero, about a thousand Newton
  iterations a time. A step that only turns bits off converges from the
  point before in about 20 iterations. The half-code points put every
  changing bit at mid-rail at once, which reads as some unrelated code
  (code 127.5 gave 6 uA at tt) and adds large swings of the loop.
- Tried, each on the schematic with other simulations sharing the machine:
  1. whole-code steps counting down: about 130 gmin steppings a corner,
     18 minutes at tt and not done at the other corners after as long;
  2. an order that walks the 70 symmetric chains of the 8-bit code from
     their tops, so that only 69 steps turn a bit on: 6.5 minutes at
     ff_cold, slower at tt, and at ss_cold a point where gmin stepping,
     source stepping and the transient operating point all failed;
  3. a transient staircase read at the end of each 100 us window: the DC
     figures within 0.05 uA, but about 900 Newton iterations a code and a
     code edge that stopped with "timestep too small" at every corner;
  4. a Gray order (one pin moving at a time) in steps of 1/64: the sweep at
     ss_hot stopped at index 133.48 where every fallback failed with one pin
     at mid-rail, and starting at code 128 the first point failed at
     ff_cold;
  5. the Gray order from code 255 in quarter steps, the moving pin at 15,
     85, 95 and 100 % of its swing: ff_hot done in 6 minutes (0.044 LSB,
     gain error 0.38 %), but tt, ff_cold, ss_hot and ss_cold still running
     after 18 minutes, each step that turns a bit on taking up to 40 s of
     gmin stepping at tt.
- Cause, found next: the DAC alone, with VR into a resistor instead of the
  core, turns its bits on without a fallback at ss_hot; with the core in,
  every step that turns a bit on falls back, at whole, half or eighth
  steps, with 400 Newton iterations allowed, with 1 uS from each unit's
  source node to ground, and with a shunt across the OTA's high-impedance
  nodes. The steering switch's first iterates push the unit's current into
  VR and the loop's 86 dB turn that into a pass gate far off the rails. A
  shunt at the DAC's VR pin during the step removed the fallback there,
  which pointed at the loop.
- Fix: between whole codes the sweep bench holds the DAC's switch gates
  (GRk, GKk) with bench-side 10 mS helpers that are exactly zero at whole
  codes. The CODE pins switch while the helpers hold the old state, the
  gates then walk to the new state make-before-break, and the helpers let
  go; 8 points a code. With the gate targets moving linearly, ss_cold
  still fell back once a code (MK0 went from fully on to nearly off in one
  eighth); with the targets squared none fell back. The whole sweep takes
  1-2 minutes a corner on the c-extracted core (sweep, every corner).

### H-bridge clamps: 0.27 mm2 and a ringing coil
- Failed: the clamps from COILA, COILB and FOOT to VBR were four
  150 x 150 um dpantenna diodes each, 0.27 mm2 and about 74 pF per node;
  after the CAL exit at code 0 the coil rang at 3.7 MHz with a Q near 50,
  +-40 uA decaying over 10 us (calib, tt, schematic).
- Cause: the dpantenna model limits its forward current by high injection,
  so 20 mA at 0.8 V took that area, while R7 allows the nodes 1.5 V.
- First fix, not kept: the kit's p+/n-well pad diode (diodevdd_4kv), 660 um2
  and 64 fF per node, 1.06 V at 20 mA at -40 C. Its model made the node
  voltages NaN in operating points and transients at ff_cold and ss_hot
  ("timestep too small, trouble with diodevdd_mod": the sweep at both
  corners and 3 of 6 calib runs at ff_cold, schematic), and in the H-bridge's
  block deck it held a NAND output 3 mV above VDD at tt.
- Fix: one 150 x 150 um dpantenna per node, 1.06 V at 20 mA at -40 C and
  18 pF (benches/blocks/khc_hbridge_dio.sp), a quarter of the first cut's
  area and capacitance.

### CAL exit at code 0: 99 uA with the small clamps
- Failed: with the pad-diode clamps (64 fF a node) the coil current peaked
  at 99 uA after the CAL exit at code 0 (r7_reset.sp, tt, schematic),
  against the review's 78 uA; with the large clamps it had been 67 uA.
- Cause: in freewheel the pass pulls FOOT to 0 V, and the low switch that
  closes at the exit steps COILB from VBR to FOOT; the large clamps had
  shared that charge between FOOT and COILB.
  A switch that held FOOT at VBR in freewheel gave 100 uA as well: it
  carried the pass's 39 uA at VG0, and its fast release moved that current
  into the coil in a few ns, which rang.
- Fix: FOOT held at VBR in freewheel by a 10/0.13 um switch whose gate
  falls through an RC of about 1 us (rhigh and cmim): 20.7 uA at tt
  (r7_reset.sp, schematic).

### Static benches: operating points without the plain Newton iterations
- Failed: with `option noopiter` in benches/trim_search.inc, which skips
  the plain Newton iterations that the static benches' operating points
  mostly fail before gmin stepping (fullscale at tt 23 s against 34 s), the
  code sweep at ss_cold lost an operating point of its trim search (gmin
  and source stepping and the transient fallback all failed) and ran 514 s
  to no figure (whole CI run, extracted).
- Cause: that operating point converges only by the plain iterations from
  the default start, which noopiter skips.
- Fix: noopiter taken out again; only the operating point that read VDD
  was dropped (VDD is read off its source).

### Model bench: a figure's line broken by ngspice's notes
- Failed: the model bench at ss_cold and ff_hot stopped with "no figure
  c64_i" and "no figure trimh_i" in the whole CI run, though core.sp had
  printed both.
- Cause: ngspice's stdout and stderr went to one file, and a note on
  stderr ("Starting dynamic gmin stepping") landed in the middle of a
  figure's line on stdout.
- Fix: the two streams go to two files (NAME.log and NAME.err); errors are
  looked for in both, figures only in the first. benches/review/r16_bal_loop.py
  does the same.

## Found by the mismatch runs

### The current limiter trips below full scale in some samples
- Failed: 19.10 mA at code 255 in ss_cold sample 9 (fullscale, 10 samples
  at each corner); the same sample is low at every corner.
- Cause: the limiter's threshold sits 11 % (2.2 mV) above the full-scale
  VS, and its comparator's input pair (8/1 um) has an offset sigma near
  2 mV.
- Tried (benches/blocks/khc_ota_limos.sp, 20 seeds at tt; the VBR step of
  benches/review/r8_vbr_step.sp at ff_cold): the comparator's own offset is
  2.86 mV sigma as drawn (8/1 um pair, 2/1.5 um mirror). A 32/4 um pair
  with the same mirror gives 2.2 mV, so the mirror and the second stage
  dominate. A 32/4 um pair with a 4/6 um mirror gives 0.76 mV and a 25.3 mA
  peak; a 64/8 um pair with an 8/16 um mirror gives 0.30 mV, but the peak
  rises to 29.8 mA (reversal 27.5 mA at ff_cold), because the mirror's
  pole moves to a few MHz while the coil current rises 14 mA/us. The
  margin at ff_cold is only 1.1-1.3 mV (VR(FS) 14.3 mV there), so neither
  meets 4 sigma and the peak limit together; none was kept.
- Fix (partial): the reference and the comparator below ("Limiter
  reference lifted by gate current at ff_hot", "Limiter: offset against
  speed"). The offset is now 0.67-0.99 mV sigma, and the trip's mean margin
  over its own sigma is 1.5 at ff_cold, 1.9 at ss_cold, 2.6 at tt, 3.1 at
  ff_hot and 4.1 at ss_hot (khc_ota_limos.sp, seeds 1-20, schematic), so 4
  sigma is still missed at four corners.

### Calibration residual of up to 6 trim LSBs with mismatch
- Failed: the code-0 / code-4 residual after the calibration reached
  222 uA (ff_hot sample 4) against 78 uA (calib, 6 samples at each corner).
- Cause: the comparator's offset (sigma 15.5 mV) is divided only by the
  open OTA's gain in the 2 us before each decision (about 360), some 43 uV
  at the input, more than a trim LSB.
- Fix: the auto-zeroed preamplifier in khc_comp (see its notes above):
  0.3-21.7 uA over ff_cold, ff_hot, ss_hot and ss_cold with 6 seeds each
  (calib, schematic, after the OTA's and the bridge's changes too).

### Operating points with NaN node voltages
- Failed: 3 of 30 calib runs void in the first mismatch run (the DC point
  at code 4 after the transient, "trouble with" the H-bridge's clamp
  diodes); after the comparator and the OTA changed, the trim search's
  operating points failed at ss_hot (sweep) and one calib run at ff_cold
  (code 4 after the transient), every node voltage NaN.
- Cause: with CAL high and BAL low the comparator's storage plates float
  (the trim search holds exactly that state), and nodes with no DC path
  left Newton without a solution; the clamp diode named in the message is
  only where the NaN was first seen.
- Fix: the static benches and calib give every node 1 pS to ground
  (`option gshunt=1e-12`, a thousandth of a trim unit per volt): calib at
  ff_cold, 6 seeds, then ran through (0.3-16.7 uA).

### R3's bisection fails near the trip with the redesigned OTA
- Failed: the review's R3 deck finds the residual's trips by bisecting a
  current sink at X1 with operating points in CAL with BAL low; with the
  redesigned OTA (123 dB open loop at tt) 1 to 5 of its 32 points near the
  trip end with every node NaN, which voids the run (r3_calstep.sp, tt,
  schematic), with 1 pS or 100 pS from every node to ground.
- Cause: near the trip the open OTA's output may sit anywhere between the
  rails for a change of picoamperes at X1, and Newton finds no point there.
- Fix: the deck finds each word's trip with BAL high, where the balance
  transconductor closes the loop and every point converges. The trip is
  the sink current at which that transconductor puts no current into Y1,
  read as the voltage across its switch XSWA, which is linear in the sink
  (within 0.001 LSB over points at -10, 0 and +10 nA, tt), so two
  operating points a word give it. With the sink at word B's trip itself,
  VG moves +0.21 mV in the 2 us after the release (the deck run so, tt),
  about the release's own kick, so the trip is the decision's zero.
  The run then reads both decisions right at tt, ss_hot and ss_cold in
  25-45 s a corner on a shared machine, against 470-753 s at tt in CI
  before (r3, schematic).

### The calib transient did not repeat itself
- Failed: in one whole CI run, ss_cold sample 3 ended with TRIMSAT high and
  313.7 uA at code 0 (calib, schematic), while the word on the logic's
  output lines read 95 (magnitude 31). Later runs of the same deck gave
  words 67 and 68. Through `signoff sim` it gave 67, 67 and 68, started by
  hand 68 in seven runs, and started with signoff's environment 67 in two.
  The waveforms of the first three disagreed from the first clock edge or
  later, and the other five samples gave the same waveforms in every run.
- Cause: ngspice 45's d_cosim compares each output change that the logic
  reports with its own memory of the outputs, and it never initialises that
  memory (valgrind flags the comparison). ngspice's Verilator shim reports
  a line only when it changes. When the stale contents happened to equal
  the new level, the first change of that line never reached the bridge,
  and the line kept its old level while the logic went on with the new one.
  In the CI run that was trim bit 5, so the search kept every bit. In the
  runs that ended at 67 by hand with signoff's environment, HALF's rise at
  the start of the search never reached its line (no event followed that
  clock edge), so the search ran without the half-LSB cell and ended one
  code low. What the memory holds depends on the process's history (its
  environment among other things), so runs of the same deck disagreed.
- Fix: the project's own shim, `benches/khc_cal_cosim_shim.cpp`, built by
  `make rtl` with Verilator in place of vlnggen. At the first two steps of
  the transient it reports every line, first at high impedance and then
  strong. The two reports always differ, so d_cosim's memory holds the
  lines' own levels before the logic moves any of them, and the bridges
  read the state only, so the lines do not move. The shim also keeps
  Verilator's context for the model's whole life (ngspice's shim freed it in
  the setup). Two `signoff sim` runs at ss_cold, 6 samples, then gave the
  same waveforms bit for bit: words 14, 5, 68, 69, 70 and 87, i0_ua
  0.8-21.5 uA, 34 cycles (calib, schematic). Sample 3 started by hand and
  with signoff's environment, which had given 68 and 67, now gave that same
  waveform too, and tt gave 7.1 uA in 34 cycles as before.

### Trim step at the major carry up to 0.38 LSB off
- Failed: the step from trim word 31 to 32 was off by up to 0.38 LSB at
  ff_cold and 0.30 LSB at tt, against 0.25 LSB (ota_trim_dnl.sp, 6 seeds
  each, schematic), and by 0.70 and 0.59 LSB over 12 and 20 seeds.
- Cause: each trim unit was one 0.3/18 um PMOS finger at 0.8 nA in weak
  inversion, and the carry sets the 32 units of bit 5 against the 31 below,
  so the mismatch of 63 units adds up in one step.
- Fix: units of 0.6/36 um, four times the area at the same W/L, so VSG and
  the unit current stay. On the same seeds the step is off by at most
  0.20 LSB at ff_cold and 0.14 LSB at tt (otadnl, schematic); the trim step
  stays within 27.6-45.9 uV over the six corners of its row (otatrim,
  6 seeds each), and the loop gain stays at 86.4 dB or more at ff_hot and
  ff_hot_lowv (otagain, 6 seeds). The drawn array is a point-symmetric grid
  of 16 x 3 groups of four one-finger pieces; the core grows from 0.26 to
  0.29 mm2 and passes DRC, LVS and its ratio row.

### Larger trim units: a late IBIAS moved the trim word by 25 LSB
- Failed: with the diode built of the same 0.6/36 um units at 100 nA, the
  trim currents took 28-38 us to settle within 1 % after IB arrived
  (7.5-10.0 us with 0.3/18 um units; benches/blocks/khc_ota_trimstart.sp,
  five corners). With IBIAS 10 us late, r8_bias_late.sp at tt with
  mismatch seed 6 (an offset of about 23 LSB) ended at magnitude 48
  instead of 23. The review's row r8_bias_late_word still passed, because
  at tt with nominal devices the word is 0.
- Cause: the gate line carries four times the charge from the same 100 nA,
  and the search's first decisions come 5-9 us after BIAS_OK rises.
- Fix: the diode is made of 256 fingers of 0.6/18 um (twice a unit's W/L)
  and the reference sinks 410 nA through four 8/58 um fingers, so the
  line's charge per ampere is about that of the first cut. The trim LSB
  stays within 0.3 % of the 128-unit diode's at every corner
  (khc_ota_trim.sp), the currents settle within 1 % 8.2-10.8 us after IB
  arrives (khc_ota_trimstart.sp), and the same run gives word 87 both with
  IBIAS present and 10 us late. The OTA draws 0.3 uA more (197.7 uA at
  ff_hot, khc_ota_ac.sp).

### khc_comp: 1 mV decisions reversed after a far stored level when cold
- Failed: with VG stored 50 mV from VG0 after a 51 mV jump as AZ rose, and
  moved 1 mV the other way after the release, the decision followed the
  stored level instead (benches/blocks/khc_comp_tr.sp, cases 3 and 4,
  4 wrong reads at ss_cold, at ff_cold_wcs and at tt with wcs passives at
  -40 C; schematic).
- Cause: the preamplifier's 150 kohm rhigh loads, larger at wcs and cold,
  against about 1 pF on each output (the 0.5 pF output capacitors, the
  storage capacitors and the pair's drains) gave a time constant of about
  0.25 us, so the outputs were still 6-10 mV from their final value at the
  end of the 1 us of AZ. They went on settling after the release, and the
  stored plates moved by more than the gain times 1 mV.
- Fix: loads of two 150 kohm in parallel, an 8 uA tail and a 40/1 um pair,
  which keep the gain (4.9-9.0 over the corners), the output level and
  the tail's headroom at half the time constant. A 99 mV jump is now
  within 0.2 mV at the release (khc_comp_az.sp), every read of
  khc_comp_tr.sp is right at the five corners, the four crossings and tt
  at wcs and -40 C, and the review row comp_far_decisions reads 0 wrong
  of 8 at ss_cold and ff_cold_wcs (compsettle, schematic). The block
  draws 1.7-5.8 uA more while CAL is high.

### khc_comp: larger StrongARM devices left the ff_hot offset as it was
- Failed: at ff_hot the decision error was 0.61 LSB against a goal of 0.5
  (offset 1.19 mV sigma after the auto-zero). With the latch's input pair
  at 8/1 um and its cross-coupled pairs at 2/0.5 um the offset was
  1.57 mV sigma (seeds 1-10) against 1.27 mV for the present sizes, and
  with the input pair alone at 16/0.5 um it was 1.32 mV (seeds 1-7 and
  11-17) against 1.36 mV (khc_comp_os.sp, mos_ff_mismatch, VG0 0.127 V,
  schematic).
- Cause: the latch's tail switched its pair's sources straight to VDD, so
  the pair ran at VSG = VDD - VB, about 1.0 V at ff_hot against 0.86 V at
  tt. At that overdrive the gain that the pair gives the input before the
  cross-coupled pairs regenerate is low, and their mismatch reached the
  input nearly whole, whatever the sizes. The latch alone
  (benches/blocks/khc_comp_latch_os.sp, tail at VDD, seeds 1-20) gave
  8.02 mV sigma at ff_hot with its inputs at 0.32 V, and 5.56,
  3.99 and 3.58 mV with them at 0.5, 0.7 and 0.85 V, against
  5.73 mV at tt. The preamplifier's gain, 5.5 at ff_hot against 6.8 at
  tt (khc_comp_az.sp), divided that less at ff_hot as well. Runs with
  mismatch on one group at a time had put most of the offset in the
  cross-coupled pairs and then the input pair, with the storage switches
  at 0.005 mV.
- Fix: the tail is a switch followed by a 2/0.5 um PMOS on the
  preamplifier's bias line VBP, about 6 uA, so the pair works near weak
  inversion at every corner. The latch alone gives 2.78 mV at ff_hot
  and 2.39 mV at tt, and the offset after the auto-zero is 0.52 mV
  sigma at ff_hot (0.56 mV at VG0 0.127 V), 0.37 mV at tt and 0.55 mV at
  ss_hot, so the decision error is 0.34 LSB (0.36 LSB) at ff_hot, 0.14 at
  tt and 0.18 at ss_hot (khc_comp_os.sp, seeds 1-20, schematic). A first
  cut of the mirror, 2/2 um five times over, kicked VBP up by 60 mV as the
  tail switched on, and the preamplifier's tail passed that on to VG and
  VG0 as -0.7 and -1.1 mV (khc_comp_kick.sp, tt, VBP probed). The short
  mirror keeps the kickback to 0.10 mV or less at tt and ff_hot. CK to OUT rose from
  0.38-1.46 ns to 2.5-8.2 ns over the corners and crossings
  (khc_comp_tr.sp), against the 1 us before the logic reads CMP. The
  calib bench at ff_hot (samples 1-6, the drawn core's extraction) leaves
  12.5-45.6 uA at code 0 against 78 uA.

### Calibration misled by the drawn core's wiring
- Failed: with the drawn core's capacitance extraction in the regulator's
  benches, zero_after_trim missed in 24 of 30 calib runs, 19.7-241 uA
  (signoff run, the c extraction with its fingers merged); Magic's own
  unmerged extraction missed in 6 of 6 at tt (140-197 uA), and the same
  samples on the schematic gave 2.2-16.1 uA. Every miss had a trim word
  short of the offset (-325 uV gave word 2 against 9).
- Cause: the BAL release coupled into the OTA's first stage through the
  wiring. khc_comp_decision.sp with the extracted core moved VG by -47 mV
  at zero residual 2 us after the release (tt), against +0.23 mV on the
  schematic, about 3.7 trim LSB. Removing capacitors from the netlist one
  group at a time found them: the spines were in alphabetical order, so
  the balance transconductor's DA and DB ran beside the trim sources' D5
  and DH, ENIB beside G1 and ENI beside DM, and after they were moved the
  Y2 spine, last of the analog ones, still ran beside BAL's for the whole
  height of the block (2.6 fF, -26 mV on its own).
- Fix: the lines that switch in calibration take the outer spines, 4 um
  away, with the VDD and VSS spines between the two groups, and in each
  row's channel they lie behind the row's supply track drawn the whole
  length. VG's move at zero residual is +3.0 mV (0.24 LSB), and the six
  calib runs at tt on the extraction gave 6.0-58.8 uA (calib, tt, 6
  seeds, extracted). khc_core still passes DRC, LVS and its R6 row
  (-0.066 %).

### Runs that stopped on the drawn core's extraction
- Failed: with the extraction in the benches, the loop run at ff_cold, two
  fullscale runs at ss_cold and the settle runs at ss_cold, ff_cold and
  ff_hot gave no value (signoff run): every fallback of an operating point
  failed, or the transient stopped with "timestep too small", both naming
  the dparea part of a 150 x 150 um clamp diode. With the schematic core
  the same runs had finished.
- Cause: not analysed further; the clamps conduct in the reversal and the
  operating points of the trim search start from zero.
- Fix: a current tolerance of 100 pA in the three decks (abstol=1e-10,
  with chgtol=1e-15 in loop and fullscale). With the charge tolerance in
  settle too, the run at ss_hot stopped instead, so settle keeps abstol
  alone. Every run of the three benches then finished (signoff sim, every
  corner and the 50 fullscale samples, extracted).

### Reversal at full scale: the coil current cut to zero by a clamp
- Failed: in the reversal from code -255 to +255 the coil current rises to
  23.9 mA 4.9 us after the edge, falls to zero within 0.28 us, rings about
  zero for about 5 us and only then rises to 20.1 mA, about 25 us later
  (settle, tt, extracted core, drawn in doc/img/reversal_tt.png). The
  settling and peak rows are met (35.2 us, 23.9 mA).
- Cause: not analysed. The current falls at about 86 mA/us, which is 0.86 V
  across the 10 uH, the forward drop of a clamp. The pass device was
  therefore off and the coil's current ran through a clamp to VBR, at the
  moment that the current limiter trips. The clamps then inject into the
  substrate as in a reset (the design review's R17).
- Fix: the limiter's surge path of the entry "Limiter: a demand above the
  trip held as a relaxation oscillation" below lands VG at a pass replica
  instead of driving it to the rail. The reversal now peaks at 23.04 mA,
  its least current in the 10 us after the peak is 17.07 mA, and it settles
  in 16.8 us (settle, tt, extracted); at ff_cold, ss_hot and ff_hot the
  least current is 18.45, 14.92 and 15.56 mA.

### Limiter reference lifted by gate current at ff_hot
- Failed: the reversal's peak was 25.8 mA at ff_hot on the extracted core
  (settle, ff_hot), where the limiter should catch it near 22.5 mA. VRL
  stood at 1.22 times the full-scale VS, against 1.11 at tt.
- Cause: VRL came from 2 uA through 28 fingers of M3's kind in series, gate
  at VDD. At ff_hot each finger's gate current (about 14 nA at 1.32 V and
  105 C) joins the stack's, so the bottom finger carried 2.39 uA and the
  stack read 10 % above 28 times one finger's resistance (a stack of the
  fingers alone, DC, ff_hot). M3 at 100 uA does not see it.
- Fix: 7 fingers at 8 uA (five series groups of four 5/1 um PMOS fingers
  from VBL), the same VRL at a quarter of the fingers and four times the
  current, so the gate current is 16 times smaller relative to it (about
  0.6 %). Peak 24.0 mA at ff_hot with the old comparator (settle, ff_hot,
  extracted).

### Limiter: offset against speed
- Failed: with the reference mended, 3 of 10 fullscale samples at ff_cold
  stopped at 13.3-14.2 mA (fullscale, ff_cold, extracted). In sample 3 the
  limiter's comparator balanced with LSF 5.8 mV below VRL.
- Cause: the comparator's offset (2-3 mV sigma with an 8/1 um pair and a
  2/1.5 um mirror) against a margin of 1.4 mV at ff_cold, where the
  full-scale VS is 13.7 mV. The mended reference also took away 3 % of
  margin at ff_cold that the gate current had added there.
- Tried (khc_ota_limos.sp at tt, seeds 1-10; khc_ota_ilim.sp at ff_hot and
  ff_cold, ideal DAC; schematic): a 64/8 um pair with a 6/12 um mirror at
  8 uA gave 0.4 mV but a VBR-step peak of 25.8 mA at ff_hot and 26.4 mA at
  ff_cold. At 12 and 16 uA of tail the peaks rose (to 29.3 mA at ff_hot),
  because the pair sits only 0.15 V above the mirror at ff_hot and the
  extra current takes that room. Smaller XLN than the mirror put the trip
  0.5-4.4 mV high. 24/3 and 16/2 um pairs with 3/6 and 2/4 um mirrors gave
  about 1 mV with peaks 0.5-1.1 mA above the old ones.
- Fix: a 64/8 um pair, a 4/8 um mirror and XLN at 8 uA, and XLIP at 1.2/1
  um so LE rises sooner: 0.70 mV sigma at tt (seeds 1-20), trip within
  0.07 mV of VRL at four corners (khc_ota_limdc.sp), VBR-step peak 24.80 mA
  at ff_hot and 24.65 mA at ff_cold (khc_ota_ilim.sp). Full scale
  19.85-20.20 mA in all 10 samples at ff_cold and at ss_cold (fullscale,
  extracted); reversal peak 24.43 mA at ff_hot and 24.72 mA at ff_cold
  (settle, extracted), VBR-step peak 24.72 mA at ff_cold (r8vbr,
  schematic). The 4-sigma margin is still missed (entry above).

### Trim search failed near a trip
- Failed: after the limiter's change, 2 of 10 fullscale runs at ff_cold
  ended with "Transient op failed, timestep too small" in the trim search
  (fullscale, ff_cold, extracted). 500 DC iterations mended one of them;
  for the other, more gmin or source steps did not, and 10 pS from every
  node did but moved its word by one.
- Cause: each decision was the open OTA's own operating point, which near
  a trip can sit anywhere between the rails for picoamperes (as in R3's
  bisection earlier), so Newton's path decided whether a point was found.
- Fix: benches/trim_search.inc decides with BAL high, where the balance
  transconductor closes the loop, by the sign of the current it puts into
  Y1 (V(DB) - V(Y1)), as the R3 run does. The 10 runs then finished with
  the same words except the two that had failed (fullscale, ff_cold,
  extracted), and the schematic run at tt gave word 0 (fullscale, tt,
  khc_review).

### Transients stopped at a clamp diode after the limiter's change
- Failed: in the whole CI run of commit cd15462 the settle runs at ss_hot
  and ff_cold (extracted) and khc_review's settle run at tt (schematic
  core) stopped with "timestep too small" at the dparea part of a clamp
  diode, at the bridge edge or where the limiter pulls VG down, and so
  did calib at ss_cold, sample 4, mid-search with nothing switching but
  the logic's clock.
- Cause: not analysed further; the 150 um square clamps at zero or
  forward bias and a timestep grown large just before an edge.
- Fix: settle takes steps of at most 10 ns (20 ns still stopped at
  ff_cold; trtol=1 mended tt and stopped ff_cold) and ends 120 us after
  the edge instead of 190 us, and calib takes steps of at most 50 ns (100
  pA of current tolerance, as in settle, mended ss_cold sample 4 but
  stopped ff_cold sample 4 in the next whole CI run, commit 0af64c6; with
  it, 50 and 20 ns steps stopped there as well). The runs that had stopped
  finished (settle ss_hot, ff_cold, extracted; settle tt, schematic core;
  calib ss_cold and ff_cold sample 4, extracted).

### Limiter: a demand above the trip held as a relaxation oscillation
- Failed: with the demand at 1.2 x full scale and IBIAS at 10 uA, the
  limiter of the entry "Limiter: offset against speed" ran a relaxation
  oscillation of about 20 us period instead of holding the current: mean
  about 6-8 mA, 24.5 mA peak to peak (r24, ff_cold, schematic core), and a
  run out to 260 us once stopped with "timestep too small" at a bridge
  clamp. The same limiter cut every caught surge to zero (entry "Reversal
  at full scale" above). Its trip also lay only 1.5 sigma of its own offset
  above full scale at ff_cold, and a part beyond it would have oscillated
  the same way at full scale.
- Cause: the comparator path is bang-bang. Tripped, LE went to its clamp
  and the follower pushed VG down at about 12 V/us for the 50 ns the
  comparator took to release, past the level where the pass takes over
  (0.6-0.7 V) to a few mV; the OTA then brought VG back at its own rate
  and the current overshot into the trip again. A path with that gain
  cannot hold a current, and a linear path through Cc, the pass and the
  coil stays stable only with a gain near gm1, far too weak for a surge.
- Fix (R24 attempt 1, R19 attempt 4): two paths. A demand clamp holds VR at
  VRL (7 1/3 fingers of M3's kind, 1.13-1.18 x full scale over the
  corners) by shunting the DAC's excess from VR, so the regulation loop
  itself holds the demand; its loop is local to VR and its amplifier is
  sized for offset only. A surge path trips when VS runs 1.1-1.7 mV above
  VR (never at DC, where VS = VR), through a weak-inversion preamplifier
  and a small comparator, and pushes VG down through CB no further than
  VGL, a pass replica's gate voltage at 1.14 x full scale. Rows
  r24_hold_mean and r24_hold_ripple: 23.07 mA and 0.01 uA at ff_cold,
  23.83 mA and 0 uA at ff_hot, the demand stepped in at 5 us (r24,
  schematic core). Offsets over seeds 1-20 (khc_ota_limos.sp, schematic):
  clamp 0.22-0.25 mV sigma, its margin above VR(FS) 7.8 sigma at ff_cold
  (1.94 mV mean) and 8.6-16 at the other corners; surge trip 1.11 mV mean
  and 0.19 mV sigma at ff_cold (5.7 sigma from VR), 6.1-7.1 sigma
  elsewhere. Full scale at ff_cold with both offsets forced to -4 sigma
  (-0.89 mV on the clamp, -0.77 mV on the surge path) and to +4 sigma is
  20.068 mA, as without them (fullscale, schematic core, a copy of khc_ota
  with sources in series with XCB's and XFB's gates); it first falls with
  -2.5 mV on the clamp (19.43 mA, 11 sigma) and with -1.5 mV on the surge
  path (19.59 mA, 7.8 sigma). Peaks: VBR step 23.40 mA at tt and 23.82 mA
  at ff_cold (r8vbr, schematic core); reversal 23.04, 23.97, 21.71 and
  23.25 mA at tt, ff_cold, ss_hot and ff_hot (settle, extracted).

### Limiter, first cut of the two paths: full scale 1.6 % low
- Failed: full scale at tt came out at 19.77 mA against 20.10 mA
  (operating point of khc_ota_ilim_op.sp's rig, schematic).
- Cause: two leaks, changed together, so their shares were not separated.
  The clamp was a 5-transistor amplifier driving the shunt directly; idle
  its output sat at 0.21 V, where its mirror leaves triode, and the shunt
  conducted. The surge path pushed into CB through a PMOS mirror whose
  output idled near its threshold.
- Fix: the clamp's diode on the VRL side, so that its first stage idles
  high, and a common-source second stage that holds the shunt's gate at
  30-90 mV; the push through the existing NMOS follower, whose gate idles
  0.36 V below its source. Full scale is 20.105, 20.107, 20.053, 20.106
  and 20.101 mA at tt, ff_cold, ff_hot, ss_cold and ss_hot, as before the
  change (same rig).

### Limiter clamp: the shunt off 0.45 mV above VRL
- Failed: with the demand at 1.2 x full scale the clamp let VR sit 0.45 mV
  above VRL with its shunt carrying 10 pA (khc_ota_ilim.sp's rig, tt,
  operating point).
- Cause: the first stage's gain was about 50. With an 8/16 um mirror the
  pair kept only 0.18 V of VSD and both its devices and the mirror ran
  near the edge of saturation; the second stage, not matched to the
  mirror, needed 30 mV more swing than that gain gave.
- Fix: a 16/16 um mirror, which leaves the pair 0.27 V, and the second
  stage at the mirror's current density (10/16 um against 2.3 uA): the
  clamp engages within 0.07 mV of VRL at the five corners
  (khc_ota_limos.sp, nominal).

### Limiter surge path, first cut: trip 5 mV above VR, 300 ns late
- Failed: the surge path tripped 5.1 mV above VR at tt, not the 2.5 mV
  intended, about 300 ns after the crossing, and the peaks at the coil's
  pins rose to 26.1 mA (reversal) and 27.8 mA (VBR step) at tt (a DC sweep
  of VS as in khc_ota_limdc.sp, and khc_ota_ilim.sp, schematic).
- Cause: the preamplifier's 64/8 um pair ran in moderate inversion (gm
  about 90 uS at 8 uA), so its gain into 25 kohm was 2.2, and its outputs
  carried the gates of the old 64/8 um comparator pair, about 2 pF.
- Fix: a 256/2 um pair in weak inversion (gain about 5) and a smaller
  comparator, a 32/4 um pair on a 4/8 um mirror: the trip is 1.1-1.7 mV
  above VR over the corners, 120-130 ns after the crossing, with peaks of
  22.5 and 23.4 mA at tt and 23.2 and 23.9 mA at ff_cold (khc_ota_ilim.sp,
  winding current, schematic).

### Limiter landing pair: VG left 0.12 V below VGL
- Failed: after a catch VG came to rest at 0.46 V against VGL at 0.58 V,
  and the coil current fell to about 4 mA (khc_ota_ilim.sp, tt).
- Cause: a plain differential pair still steers half its tail into the
  push at OUT = VGL, so the push stopped only about 0.1 V lower.
- Fix: XPM1, XPM2 return XPB's current to XPA's side, so the diode XPD
  carries only what XPA takes above XPB: no push from OUT = VGL down. VG
  then rests within about 10 mV of VGL.

### Calibration moved by the limiter's spines
- Failed: with the two-path limiter drawn, the trim word at tt was 1
  instead of 0, the code-0 residual 40.4 uV against 4.9 uV and the code-0
  current 40.9 uA against 5.7 uA (calib, tt, extracted); the schematic
  gave word 0 (6.2 uV).
- Cause: the limiter's new nets took Metal5 spines among the OTA's in
  alphabetical order, so every spine from CR on moved and changed
  neighbours (VG to TR 56.8 fF became 23.6 fF, DM to G1 22.4 fF became 2.3
  fF, CB to CR 40.1 fF became 21.3 fF, from the two extractions). Which
  change moved the decision was not isolated.
- Fix: the limiter's later rows are drawn above the Miller capacitors and
  its later spines after the OTA's, so every spine of the OTA keeps its
  place and its neighbours (each pair of neighbours gains the same 13 fF
  along the taller block). Word 0, residual 4.9 uV and 5.8 uA again
  (calib, tt, extracted); DRC, LVS and the R6 row pass (khc_core).


## Calibration logic

### A starved comparator's answer kept by the search
- Failed: with BIAS_OK low for a few cycles during the search and the
  comparator answering one way while it is low, khc_cal kept deciding and
  raised DONE with a word up to 9.6 LSB off (design review R15). The logic
  bench (tests/logic/tb_khc_cal.sv, Icarus, model with tt's parameters)
  gave 2361 failed checks on the earlier RTL, in the cases that drop
  BIAS_OK around a decision or let it bounce into the search.
- Cause: BIAS_OK was only waited for before the search, never watched
  during it.
- Fix: a fall of the synchronised BIAS_OK before DONE returns the logic to
  its wait state (CAL and BAL high, word zero), and the search restarts
  once BIAS_OK is back. The synchroniser shows BIAS_OK's level at the last
  decision one cycle after that decision is read, so the first cycle of
  the done state checks it too. DONE still comes 34 cycles after RST_N's
  release with BIAS_OK high (calib, tt, nominal, extracted core).

### Flow: hold repair ran out of buffers
- Failed: the first run of the stock flow stopped in clock-tree synthesis
  with RSZ-0060 (maximum buffer count) after 102 hold buffers, with hold
  still 0.28 ns short.
- Cause: the constraints set 1 ns of clock uncertainty for hold as well
  as setup, so every register-to-register path needed 1.1 ns of delay.
- Fix: 0.5 ns of uncertainty for setup and 0.05 ns for hold; the 5 %
  derate stays on both.

## The real-number model

### Limiter's trip read at a second solution
- Failed: the model bench's operating point at code 255 with a quarter of
  full scale more into VR (benches/model/core.sp, ff_cold, extracted core)
  gave 5.0 mA with VG low, where the limiter holds 22.0 mA.
- Cause: with the limiter's loop closed as well the circuit has more than
  one DC solution, and a lone operating point from the start found the
  other one.
- Fix: a DC sweep of the extra demand from 0 to 30 uA, which follows the
  regulated branch into the limiter; the trip is read at the sweep's end
  (22.02 mA at ff_cold, 22.22 mA at tt).

### Low-code row blind to another corner's parameters
- Failed: with the transistors' searched trim word alone, the model's
  currents at codes +-1 and +-4 could not show a model built at another
  corner. The nominal offset is about 4 uV, so the word is 0 at every
  corner and neither R4 (1.02 ohm at tt, 0.68 ohm at ff_cold) nor the trim
  unit (36 and 29 uV) enters the current at those codes.
- Cause: the comparison exercised only N, the DAC weights and a residual
  of a few uA, which corners hardly move.
- Fix: lowcode.sp also sets a second trim word, 8 trim units below the
  found one, and compares codes +1 and +4 there; a residual of about
  8 trim units on R4 then enters the current (364 uA at code 1, tt). The
  record runs/model_corner_swap.txt shows the row with tt's parameters at
  ff_cold.

### Model noise filtered twice
- Failed: the first long noise record (make noise-long) read 9.6 uA rms
  from 2 Hz to 30 kHz in the model's sequence at tt against 11.8 uA from
  .noise, and 0.72 against 4.22 uA from 10 to 30 kHz at ss_hot.
- Cause: the bands were fitted to the coil current's PSD, which is already
  the loop's output, and the model's own loop filtered them once more (its
  crossover at full scale is 14 kHz at ss_hot); the fit also reached down
  to 0.1 Hz, below the model's lowest band.
- Fix: the bands are fitted from 1 Hz up to the PSD times |1 + j f/fc|^2,
  with fc the full-scale crossover, which the model's loop takes back.

### Model noise folded at long time steps
- Failed: the next long record, at the model's 1 us steps, read 19.5 uA
  rms at ss_cold against 11.3 uA from .noise, 1.7 times the floor from 1
  to 30 kHz at every corner.
- Cause: the 1 MHz band, which carries the white floor, was sampled once a
  step; at 1 us its samples are uncorrelated, and the loop saw pi times
  its plateau below 500 kHz.
- Fix: a band whose corner lies above the step's rate is drawn as white
  noise of its plateau; 100 ns and 1 us steps then give the same rms
  (tests/test_model_sv.py).

### TopMetal2 combs and long NMOS against TM2.bR and LU.b
- Failed: the drawn core broke two of the kit's layout rules that the
  kit's KLayout deck, as `signoff run signoff/khc_core.toml` runs it, does
  not report. TM2.bR in 8 places: the sense array's TopMetal2 columns,
  13.3 um wide, stood 2.0 um apart over a run of 77 um, where lines wider
  than 5 um that run side by side for more than 50 um need 5 um. LU.b in
  10 places: the middle parts of the OTA's long NMOS (XMBN2a/b, 82 um;
  XMS1a/b and XMS2a/b, 66 um; XMTRa to XMTRd, 58 um) lay more than 20 um
  from a substrate tie.
- Cause: the columns were given TopMetal2's plain minimum space; the row
  builder puts taps only at a device's ends, so the middle of a device
  longer than about 40 um is out of reach of both. The kit's deck reported
  no item for either rule on that GDS (run here with recommended rules on).
- Fix: the columns are 10.3 um wide and 5 um apart on the same 15.3 um
  pitch, and every NMOS longer than 20 um with its source on VSS has a
  substrate tie along its top edge, joined to its source bar (11 devices).
  The combs are 19 to 21 mohm instead of 15 to 16 mohm, and the ratio at
  ff_cold went from -0.047 % to -0.190 % (ratio.sp, rc extraction, the
  ties moving it by -0.014 % of that). A KLayout region query run here on
  the new GDS, not committed (N+Activ outside NWell less the ties grown
  by 20 um; TopMetal2 spaces under 5 um with a projection over 50 um),
  finds no part of either.

### Sweep and calibration stopped on the redrawn core's netlist
- Failed: with the core's extraction after the TM2.bR and LU.b changes,
  the whole CI run lost two runs: the code sweep at ss_cold found no
  operating point at code 255 (every fallback failed, trouble at the
  bridge's clamp diode XCA), and the calibration transient at ff_cold,
  sample 6, stopped at 13.5 us with "timestep too small" at the same
  diode.
- Cause: the sweep's first point started Newton from the trim search's
  last operating point (CAL and BAL high, the DAC at zero); the same
  point from a freshly read circuit converged in 13 s. The transient's
  stop was not traced further; at ngspice's 1 pA current tolerance it
  recurs, at 100 pA it runs through.
- Fix: sweep.sp resets the circuit after the trim search and sets the
  trim word again; calib.inc takes abstol 100 pA, as fullscale and loop
  do (tt and ff_hot sample 1 gave the same trim word and V(VS) - V(VR)
  with either).

### Calibration left 81.4 uA at ss_cold, sample 5
- Failed: zero_after_trim read 81.4 uA against 78 at ss_cold, mismatch
  sample 5 (calib, core extracted, the whole CI runs of commits c322cfc
  and 1b6be2a); the other 29 runs gave 0.8 to 59.9 uA. The extraction now
  lists the core's devices in another order, so the seeded samples are
  new draws; the whole CI runs of commits 0494eb9 and f548a60 drew none
  above 78 uA.
- Cause, as far as traced: the logic kept trim word 9 where about 11 was
  due. In a rerun of that sample with VG saved, VG drifted after BAL's
  release at -29, -20, -12 and +5 mV/us at magnitudes 8, 9, 10 and 12
  (trip near 11.4), yet at 10 the comparator read a rise and bit 1 was
  dropped. The comparator's inputs through that decision were not traced;
  ss_cold is where the balance loop's phase margin is least (33.9 deg,
  r16_bal_pm).
- Open: the row stands in signoff/pending.
