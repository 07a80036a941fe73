* khc_ota: two-stage Miller OTA with offset trim and current limiter

.subckt khc_ota INP INN OUT IB CAL BAL HALF T6 T5 T4 T3 T2 T1 T0 KGND VG0 VDD VSS

* ---------------- complements of the digital inputs (own transistors)
XIC1 CALB  CAL  VDD VSS khc_ota_inv
XIB1 BALB  BAL  VDD VSS khc_ota_inv
XIH1 HALFB HALF VDD VSS khc_ota_inv
XI61 T6B T6 VDD VSS khc_ota_inv
XI51 T5B T5 VDD VSS khc_ota_inv
XI41 T4B T4 VDD VSS khc_ota_inv
XI31 T3B T3 VDD VSS khc_ota_inv
XI21 T2B T2 VDD VSS khc_ota_inv
XI11 T1B T1 VDD VSS khc_ota_inv
XI01 T0B T0 VDD VSS khc_ota_inv
* ENI = NAND(CAL, BALB): Cc's inner plate is on Y1 except while resolving
XNA1 ENI CAL  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNA2 ENI BALB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNA3 ENI CAL  NA  VSS sg13_lv_nmos w=0.6u l=0.13u
XNA4 NA  BALB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XIE1 ENIB ENI VDD VSS khc_ota_inv

* ---------------- bias (all from the 10 uA at IB)
* IB diode, L = 1 um like every mirror of VBP; VSG about 0.6 V
XMB0  IB   IB   VDD VDD sg13_lv_pmos w=5u l=1u
* 1.8 uA into the sink diode: VBN for the folding sinks (10 fingers of
* theirs, so the sinks run at 8/10 of it)
XMBN1 VBN  IB   VDD VDD sg13_lv_pmos w=0.9u l=1u
XMBN2 VBN  VBN  VSS VSS sg13_lv_nmos w=80u l=16u ng=10
* cascode gate of the PMOS load: a narrow long diode at ~0.5 uA (3 sink
* fingers) puts VBPC near 0.35 V, leaving XMP1/2 0.3-0.45 V of VSD
XMBC1 VBPC VBPC VDD VDD sg13_lv_pmos w=0.15u l=4u
XMBC2 VBPC VBN  VSS VSS sg13_lv_nmos w=24u l=16u ng=3

* ---------------- input switches (NMOS: inputs are 0-40 mV, gate at VDD)
* 2/0.13 um: a few hundred ohms, no DC current -> no offset, ~2 nV/rtHz
XSP INP VDD  INPG VSS sg13_lv_nmos w=2u l=0.13u
XSN INN CALB INNG VSS sg13_lv_nmos w=2u l=0.13u
XSC INP CAL  INNG VSS sg13_lv_nmos w=2u l=0.13u

* ---------------- first stage
* tail 1.86 uA (VBP mirror 0.16 of the IB diode)
XMT  CS  IB   VDD VDD sg13_lv_pmos w=0.8u l=1u
* input pair in its own n-well: W/L = 10 at 0.93 uA is near weak inversion,
* gm1 = 22 uS (sets GBW with Cc); 640 um2 each for offset and 1/f noise.
* The well is tied to VDD, not to CS: the body effect lifts CS by 0.12-0.15 V
* and gives the pair 0.2-0.26 V of VSD at inputs of 0-40 mV. With bulk = CS
* the pair sat at 0.11-0.13 V, at the edge of saturation, and its mismatched
* gds turned the 15 mV common-mode step from code 64 to code 255 into an
* offset change (loop gain 60-80 dB at ff_hot with mismatch)
XM1  X1  INPG CS  VDD sg13_lv_pmos w=80u l=8u ng=8
XM2  X2  INNG CS  VDD sg13_lv_pmos w=80u l=8u ng=8
* folding sinks 1.7 uA each, W/L = 4 so that they stay saturated at
* VDS = X = 0.13 V at ff_hot, where the long NMOS VT falls to 75 mV (W/L =
* 0.2 needed 0.29 V there and sat in triode); 1024 um2 for offset and 1/f
XMS1 X1  VBN  VSS VSS sg13_lv_nmos w=64u l=16u ng=8
XMS2 X2  VBN  VSS VSS sg13_lv_nmos w=64u l=16u ng=8
* regulated cascodes: the sink and the cascode share Y1 - VSS, which is
* only 0.24 V at ff_hot (VGS of XMD), so each cascode gate is driven by a
* one-transistor booster (gain 30-60); the booster's VGS sets X at 0.13 V
* (ff_hot) to 0.29 V (ss_cold), about half of Y1
XMB1 G1  X1   VSS VSS sg13_lv_nmos w=4u l=6u
XMB2 G2  X2   VSS VSS sg13_lv_nmos w=4u l=6u
XMBL1 G1 IB   VDD VDD sg13_lv_pmos w=1u l=6.7u
XMBL2 G2 IB   VDD VDD sg13_lv_pmos w=1u l=6.7u
* cascode at L = 1 um: its higher VT lifts G1, which gives the booster
* 0.18 V of VDS at ff_hot (0.17 V with L = 4 um, gain 28)
XMC1 Y1  G1   X1  VSS sg13_lv_nmos w=16u l=1u
XMC2 Y2  G2   X2  VSS sg13_lv_nmos w=16u l=1u
* cascoded PMOS mirror load, 0.78 uA per side; diode side Y2 (INN side), so
* Y1 falls when INP rises and the NMOS second stage makes OUT rise;
* L = 16 um keeps their 1/f share down
XMP1  P1 Y2   VDD VDD sg13_lv_pmos w=4u l=16u
XMP2  P2 Y2   VDD VDD sg13_lv_pmos w=4u l=16u
XMPC1 Y1 VBPC P1  VDD sg13_lv_pmos w=4u l=1u
XMPC2 Y2 VBPC P2  VDD sg13_lv_pmos w=4u l=1u

* ---------------- second stage (class A)
* driver: 170 uA, 240/0.13 um -> gm 4.24 mS at Y1 = 0.36-0.38 V (tt)
XMD OUT Y1 VSS VSS sg13_lv_nmos w=240u l=0.13u ng=24
* load: 17 x the IB diode = 170 uA; L = 1 um, saturated to OUT = 1.0 V
XML OUT IB VDD VDD sg13_lv_pmos w=85u l=1u ng=17

* ---------------- coil-current limiter
* Two paths. The demand clamp shunts the DAC's excess from VR (INP) so that
* VR never exceeds VRL, and the regulation loop itself holds a demand above
* the trip. The surge path acts when VS runs about 1.1-1.7 mV above VR (a
* reversal, VBR arriving with VG at its rail): it pushes VG down through CB,
* Cc's inner plate, but no further than VGL, the gate voltage of a pass
* replica at 1.14 x full scale, so a caught current lands near full scale.
* Neither path acts at DC while VS = VR <= VRL, so neither offset moves full
* scale until it exceeds its path's margin.

* VRL: 7 1/3 fingers of M3's kind (4.65/0.6 um, gate VDD) in series from
* KGND, 14.7 x R3 at 8 uA: 1.13-1.18 x VR(FS) over the corners. The third
* of a finger is three fingers in parallel. Few fingers at a larger current,
* because each finger's gate current (about 14 nA at ff_hot) adds to the
* stack's: 28 fingers at 2 uA read 10 % high there
XRL8a VRL VDD RL0 VSS sg13_lv_nmos w=4.65u l=0.6u
XRL8b VRL VDD RL0 VSS sg13_lv_nmos w=4.65u l=0.6u
XRL8c VRL VDD RL0 VSS sg13_lv_nmos w=4.65u l=0.6u
XRL1 RL0 VDD RL1  VSS sg13_lv_nmos w=4.65u l=0.6u
XRL2 RL1 VDD RL2  VSS sg13_lv_nmos w=4.65u l=0.6u
XRL3 RL2 VDD RL3  VSS sg13_lv_nmos w=4.65u l=0.6u
XRL4 RL3 VDD RL4  VSS sg13_lv_nmos w=4.65u l=0.6u
XRL5 RL4 VDD RL5  VSS sg13_lv_nmos w=4.65u l=0.6u
XRL6 RL5 VDD RL6  VSS sg13_lv_nmos w=4.65u l=0.6u
XRL7 RL6 VDD KGND VSS sg13_lv_nmos w=4.65u l=0.6u
* its 8 uA: five series groups of four 5/1 um fingers, i.e. XMB0's own
* finger at 4/5 of its current (a 0.84/1 um device drifted +-5 % over
* tt/ss_hot/ff_cold by its narrow width)
* The limiter's sources take VBP through rhigh + cmim to VDD: OUT's swing
* kicks VBP through XML's gate by 20-40 mV, which moved VRL and the
* limiter's tails.
* Third terminal of every rppd / rhigh here: the substrate under the poly
* (the r3_cmc model's control node), tied to VSS as the kit intends. The
* OSDI line "V(i1,c) voltage is greater than specified by vmax" comes from
* the model's check against vmax = 9.9e9 V (the kit's card leaves the
* default); it is printed only during dynamic gmin stepping, on Newton trial
* points, never at a converged point, so the connection stays.
XRBL IB   VBL  VSS rhigh w=0.5u l=100u
XCBL VBL  VDD  cap_cmim w=20u l=20u
XLR1 LR1  VBL  VDD VDD sg13_lv_pmos w=20u l=1u ng=4
XLR2 LR2  VBL  LR1 VDD sg13_lv_pmos w=20u l=1u ng=4
XLR3 LR3  VBL  LR2 VDD sg13_lv_pmos w=20u l=1u ng=4
XLR4 LR4  VBL  LR3 VDD sg13_lv_pmos w=20u l=1u ng=4
XLR5 VRL  VBL  LR4 VDD sg13_lv_pmos w=20u l=1u ng=4
XCRL VRL  KGND cap_cmim w=20u l=20u

* demand clamp: two-stage amplifier, VR against VRL, into a shunt from VR.
* Its loop is local (VR is R3, about 200 ohm), so it can be large and slow.
* 8 uA tail; the pair at W/L = 128 runs in weak inversion, so the mirror's
* mismatch counts for little
XCT  CCS  VBL  VDD VDD sg13_lv_pmos w=4u l=1u
XCA  CDA  INP  CCS VDD sg13_lv_pmos w=256u l=2u ng=32
XCB  CDB  VRL  CCS VDD sg13_lv_pmos w=256u l=2u ng=32
* the diode on the VRL side, so CDA is high while idle; W/L = 1 leaves the
* pair 0.27 V (an 8/16 um mirror left 0.18 V and a gain of 50)
XCNA CDA  CDB  VSS VSS sg13_lv_nmos w=16u l=16u
XCNB CDB  CDB  VSS VSS sg13_lv_nmos w=16u l=16u
* second stage at XCNB's current density against XCL's 2.3 uA, so the
* clamp engages within 0.07 mV of VRL at the five corners; idle it holds
* CZ, the shunt's gate, 30-90 mV above VSS
XCN2 CZ   CDA  VSS VSS sg13_lv_nmos w=10u l=16u
XCL  CZ   VBL  VDD VDD sg13_lv_pmos w=1u l=1u
XCM  CZ   CDA  cap_cmim w=20u l=20u
* shunt: short, for its higher VT, so that idle it leaks at most a few nA
* (about 1 uV across R3)
XCS  INP  CZ   VSS VSS sg13_lv_nmos w=1u l=0.13u

* surge path: VS for the limiter only, 3.1 kohm rppd into the pair's gate
* (no DC current); with the gate's few pF and 0.6 pF to KGND about 15 ns,
* against the ns ringing of VS at each bridge edge
XRLF INN  LSF  VSS rppd w=0.5u l=6u
XCLF LSF  KGND cap_cmim w=20u l=20u
* preamplifier, VS against VR: 16 uA tail, pair in weak inversion for gain
* and offset (gain about 5), rppd loads of 25 kohm at about 0.2 V, which
* leaves the pair 0.2 V at ff_hot. XFD adds 0.29 uA to FA, so FB overtakes
* FA only when VS exceeds VR by 1.1-1.7 mV (PTAT, with the pair's gm)
XFT  FCS  VBL  VDD VDD sg13_lv_pmos w=8u l=1u
XFA  FA   LSF  FCS VDD sg13_lv_pmos w=256u l=2u ng=32
XFB  FB   INP  FCS VDD sg13_lv_pmos w=256u l=2u ng=32
XRFA FA   VSS  VSS rppd w=1u l=96u
XRFB FB   VSS  VSS rppd w=1u l=96u
XFD  FA   VBL  VDD VDD sg13_lv_pmos w=2u l=16u
* comparator on FB against FA, 8 uA tail: smaller than the preamplifier,
* whose gain divides its offset, so its output node is light
XLT  LCS  VBL  VDD VDD sg13_lv_pmos w=4u l=1u
XLA  LDA  FB   LCS VDD sg13_lv_pmos w=32u l=4u ng=4
XLB  LDB  FA   LCS VDD sg13_lv_pmos w=32u l=4u ng=4
XLNA LDA  LDA  VSS VSS sg13_lv_nmos w=4u l=8u
XLNB LDB  LDA  VSS VSS sg13_lv_nmos w=4u l=8u
* second stage: XLN is the mirror's size at the mirror's current (XLP half
* the tail); LZ sits near VDD while idle
XLN  LZ   LDB  VSS VSS sg13_lv_nmos w=4u l=8u
XLP  LZ   VBL  VDD VDD sg13_lv_pmos w=2u l=1u
* tripped, XLIP passes XLIC's 10 uA into the diode XPK, and XPT copies
* 2.5 times that as the landing pair's tail; idle XLTN holds LT at 0 V
XLIC LI   VBL  VDD VDD sg13_lv_pmos w=5u l=1u
XLIP LT   LZ   LI  VDD sg13_lv_pmos w=1.2u l=0.13u
XLTN LT   LZ   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPK  LT   LT   VSS VSS sg13_lv_nmos w=2u l=0.5u
XPT  PCS  LT   VSS VSS sg13_lv_nmos w=5u l=0.5u
* landing pair, OUT against VGL: XPM1, XPM2 return XPB's current to XPA,
* so XPD carries only what XPA takes above XPB, nothing from OUT = VGL
* down (a plain pair still pushed half its tail at VGL and left VG 0.12 V
* below it); XPO passes 0.8 of it into the clamp XLK1, XLK2
XPA  PQ   OUT  PCS VSS sg13_lv_nmos w=10u l=0.5u
XPB  PB   VGL  PCS VSS sg13_lv_nmos w=10u l=0.5u
XPM1 PB   PB   VDD VDD sg13_lv_pmos w=5u l=0.5u
XPM2 PQ   PB   VDD VDD sg13_lv_pmos w=5u l=0.5u
XPD  PQ   PQ   VDD VDD sg13_lv_pmos w=5u l=0.5u
XPO  LE   PQ   VDD VDD sg13_lv_pmos w=4u l=0.5u
* LE = 0 V while idle (XLIN). Tripped, the landing current flows into two
* NMOS diodes, XLK2 at XMD's current density (VGS = Y1's normal level)
* under XLK1, a fifth of the follower XLO, so XLO pushes five times the
* landing current into CB while CB is near its normal level
XLIN LE   LZ   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XLK1 LE   LE   LK  VSS sg13_lv_nmos w=2u l=0.13u
XLK2 LK   LK   VSS VSS sg13_lv_nmos w=7u l=0.13u
* output: NMOS follower into CB; idle its gate is 0 V, about 0.36 V below
* its source, so it leaks femtoamperes into Cc (a PMOS mirror output into
* CB, tried first, idled near its threshold); its drain current capped by
* an always-on PMOS (gate at VSS)
XLOC LO   VSS  VDD VDD sg13_lv_pmos w=10u l=1u
XLO  LO   LE   CB  VSS sg13_lv_nmos w=10u l=0.13u
* VGL: one 1/1800 unit of the pass on one 1/1800 unit of the sense device
* (so VGL follows VS over the corners), at 1/1800 of 1.14 x full scale:
* 12.8 uA, XMB0's finger at 1.28 times. At full scale the coil was left
* 3-8 mA low after a catch; much above 1.14 x the pass could carry more
* than 1.25 x full scale at VGL
XGLP VGL  IB   VDD VDD sg13_lv_pmos w=6.4u l=1u
XGL  VGL  VGL  GLS VSS sg13_lv_nmos w=1u l=0.13u
XGS  GLS  VDD  VSS VSS sg13_lv_nmos w=1.04u l=0.6u

* ---------------- Miller compensation and its CAL handling
* CAL must be left with BAL high and both dropped together: OUT then starts
* at the balanced level and Cc holds the charge that it has in the loop at
* OUT = VG0.
* Cc = 10 pF (81.6 um square cmim) with gm1 = 21.9 uS: GBW 325 kHz
* outer plate CT: on OUT in run (transmission gate), on the VG0 replica in
* CAL, so it keeps the voltage it has with OUT at VG0
XSWON OUT CALB CT VSS sg13_lv_nmos w=2u l=0.13u
XSWOP OUT CAL  CT VDD sg13_lv_pmos w=4u l=0.13u
XSWR  CT  CAL  VG0R VSS sg13_lv_nmos w=1u l=0.13u
XCC   CT  CB   cap_cmim w=81.6u l=81.6u
* nulling resistor ~1 kohm (rppd 260 ohm/sq), in series with XSWI's ~5 kohm
XRZ   CB  CR   VSS rppd w=1u l=3.8u
* inner plate: on Y1 in run and during BAL (it tracks the balanced Y1),
* floating while resolving so that Y1 stays light; half-size dummy on Y1
XSWI  CR  ENI  Y1 VSS sg13_lv_nmos w=0.3u l=0.13u
XDWI  Y1  ENIB Y1 VSS sg13_lv_nmos w=0.15u l=0.13u

* ---------------- VG0 replica for Cc's outer plate in CAL (kept apart
* from the VG0 port, so that Cc's charge moves no comparator reference):
* NMOS 18/0.13 diode at 394 nA (the pass
* device's current density at 39 uA); PMOS W/L trimmed so the current is
* 394 nA at tt -> VG0R 0.2517 V (khc_ota_ac.sp) against 0.2516 V of an
* ideal-source diode (first cut)
XMG0P VG0R IB   VDD VDD sg13_lv_pmos w=0.16u l=1.02u
XMG0  VG0R VG0R VSS VSS sg13_lv_nmos w=18u l=0.13u ng=2

* ---------------- balance transconductor (on only while BAL = 1)
* PMOS pair compares OUT with VG0 (the port: the same node that the
* comparator compares OUT with, so that each decision starts at the
* comparator's threshold) and feeds Y1
XMAS AS  BALB VDD VDD sg13_lv_pmos w=2u l=0.13u
* 4 uA tail. 1 uA would give the loop 50 deg of margin at ss_cold against
* 34 (review R16), but it moves the balance point at ff_hot from 14 mV
* below VG0 to 4 mV above, and the calibration there then missed
* (doc/failures.md)
XMAT CSA IB   AS  VDD sg13_lv_pmos w=2u l=1u
XMAA DA  OUT  CSA CSA sg13_lv_pmos w=10u l=1u
XMAB DB  VG0  CSA CSA sg13_lv_pmos w=10u l=1u
* mirror sized so its diode DA (0.398 V) sits near Y1 (0.380 V)
XMMA DA  DA   VSS VSS sg13_lv_nmos w=1.4u l=4u
XMMB DB  DA   VSS VSS sg13_lv_nmos w=1.4u l=4u
XSWA DB  BAL  Y1  VSS sg13_lv_nmos w=0.3u l=0.13u
XDWA Y1  BALB Y1  VSS sg13_lv_nmos w=0.15u l=0.13u

* ---------------- trim
* Input-referred correction s*(M - HALF/2)*LSB, with s = +1 for T6 = 1 and
* M = T5..T0. A positive correction lowers OUT, so it cancels an offset
* that drives OUT high with the inputs shorted.
* reference: an NMOS copy of the folding-sink bias (VBN, from the same
* kind of VBP mirror as the tail, so it tracks the tail) sinks about 410 nA
* from a PMOS diode of 256 fingers of 0.6/18 um; unit = one 0.6/36 um PMOS
* finger (half a diode finger's W/L), about 0.8 nA into the folding node:
* LSB = I_unit / gm1.
* PMOS because the long NMOS fingers have VT near 65 mV at ff_hot: an NMOS
* diode at 0.8 nA a finger sat at VDS = VGS = 22 mV there, out of
* saturation, and its copies ran at 2.4 times the unit (LSB 87-105 uV);
* the PMOS diode keeps VSG at 5 Ut or more at every corner.
* XMTR keeps the 8 um fingers of the VBN diode (4 um here) and only grows L:
* no narrow-width shift in its ratio.
* At 8/58 um its copy rises at the cold corners against VBN's moderate-
* inversion diode, which offsets part of gm1's 1/T: trim step 34.2-36.8 uV
* tt, 34.8-37.7 ss_cold, 42.9-45.9 ss_hot, 27.6-29.9 ff_cold, 38.5-41.2
* ff_hot, 37.3-40.0 ff_hot_lowv (ota_trim_step.sp, 6 seeds each, these
* units), 0.77-1.28 of tt; with the earlier 0.3/18 um units, 4/29, 6/58 and
* 8/80 um spread 1.56-1.66 over the corners
* four such fingers for the diode's 410 nA
XMTR TR VBN  VSS VSS sg13_lv_nmos w=32u l=58u ng=4
* unit 0.6/36 um: four times the area of a 0.3/18 um finger at the same
* W/L, so VSG stays and the mismatch halves; the step from word 31 to 32
* sets 32 units against 31, and 0.3/18 um units left it up to 0.38 LSB off
* at ff_cold (ota_trim_dnl.sp, 6 seeds)
* diode of 0.6/18 um fingers (twice a unit's W/L, 256 of them for 1/512 of
* the 410 nA a unit, four times the 100 nA that a diode of units would
* take), so that the gate line settles about as fast as with 0.3/18 um
* units: within 1 %
* 8.2-10.8 us after IB arrives, against 7.5-10.0 us (khc_ota_trimstart.sp,
* five corners). A diode of 0.6/36 um units at 100 nA took 28-38 us, and a
* late IBIAS then moved the searched word by 25 LSB (r8_bias_late.sp, tt,
* mismatch seed 6)
XMTD TR TR   VDD VDD sg13_lv_pmos w=153.6u l=18u ng=256
* binary sources, built of unit fingers
XMT0 D0 TR VDD VDD sg13_lv_pmos w=0.6u l=36u ng=1
XMT1 D1 TR VDD VDD sg13_lv_pmos w=1.2u l=36u ng=2
XMT2 D2 TR VDD VDD sg13_lv_pmos w=2.4u l=36u ng=4
XMT3 D3 TR VDD VDD sg13_lv_pmos w=4.8u l=36u ng=8
XMT4 D4 TR VDD VDD sg13_lv_pmos w=9.6u l=36u ng=16
XMT5 D5 TR VDD VDD sg13_lv_pmos w=19.2u l=36u ng=32
* half cell: two unit fingers in series
XMTH  DHS TR VDD VDD sg13_lv_pmos w=0.6u l=36u
XMTH2 DH  TR DHS VDD sg13_lv_pmos w=0.6u l=36u
* dump node DM: a copy of the booster and its load holds DM at the level
* of X, so that every off switch between DM and PM or X sees a few mV.
* Dumped into VSS (or VDD, first cut), the off 0.13 um switches leaked
* about 1 nA each into PM at ff_hot, as much as a unit.
XMDB DM IB   VDD VDD sg13_lv_pmos w=1u l=6.7u
XMDM DM DM   VSS VSS sg13_lv_nmos w=4u l=6u
* bit k on: its source joins node PM; off: its current goes to DM
XST0 D0 T0 PM VSS sg13_lv_nmos w=0.3u l=0.13u
XST1 D1 T1 PM VSS sg13_lv_nmos w=0.3u l=0.13u
XST2 D2 T2 PM VSS sg13_lv_nmos w=0.3u l=0.13u
XST3 D3 T3 PM VSS sg13_lv_nmos w=0.3u l=0.13u
XST4 D4 T4 PM VSS sg13_lv_nmos w=0.3u l=0.13u
XST5 D5 T5 PM VSS sg13_lv_nmos w=0.3u l=0.13u
XSD0 D0 T0B DM  VSS sg13_lv_nmos w=0.3u l=0.13u
XSD1 D1 T1B DM  VSS sg13_lv_nmos w=0.3u l=0.13u
XSD2 D2 T2B DM  VSS sg13_lv_nmos w=0.3u l=0.13u
XSD3 D3 T3B DM  VSS sg13_lv_nmos w=0.3u l=0.13u
XSD4 D4 T4B DM  VSS sg13_lv_nmos w=0.3u l=0.13u
XSD5 D5 T5B DM  VSS sg13_lv_nmos w=0.3u l=0.13u
XSTH DH HALF  QH  VSS sg13_lv_nmos w=0.3u l=0.13u
XSDH DH HALFB DM  VSS sg13_lv_nmos w=0.3u l=0.13u
* sign: a source into X1 raises Y1 and lowers OUT (positive correction), so
* the magnitude goes to X1 when T6 = 1 and the half cell to the other side
XSS1 PM T6  X1 VSS sg13_lv_nmos w=0.3u l=0.13u
XSS2 PM T6B X2 VSS sg13_lv_nmos w=0.3u l=0.13u
XSH1 QH T6  X2 VSS sg13_lv_nmos w=0.3u l=0.13u
XSH2 QH T6B X1 VSS sg13_lv_nmos w=0.3u l=0.13u
.ends khc_ota

* minimum inverter for the block's own complements
.subckt khc_ota_inv Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends khc_ota_inv
