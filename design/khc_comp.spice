* khc_comp: auto-zeroed calibration comparator

.subckt khc_comp INP INN CK AZ EN OUT VDD VSS

* ---- preamplifier bias, on only with EN high
* about 2 uA: (VDD - VSG) over 330 kohm of rhigh
XBP  VBP  VBP  VDD VDD sg13_lv_pmos w=2u l=2u
XRB  VBP  RBN  VSS rhigh w=0.5u l=120u
XBE  RBN  EN   VSS VSS sg13_lv_nmos w=1u l=0.13u
* VB, the level of the stored plates: a 2 uA NMOS diode near 0.35 V, where
* the latch's PMOS pair has its overdrive at every corner
XVP  VB   VBP  VDD VDD sg13_lv_pmos w=2u l=2u
XVN  VB   VB   VSS VSS sg13_lv_nmos w=1.5u l=2u

* ---- preamplifier: PMOS pair, rhigh loads
* tail 8 uA (four times the bias diode)
XPT  CS   VBP  VDD VDD sg13_lv_pmos w=8u l=2u
* 40/1 um at 4 uA each: near weak inversion, gain = gm R = CM / (n UT),
* 4.9 at ss_hot to 9.0 at ff_cold with the outputs at 0.22-0.33 V
* (khc_comp_az.sp); its offset is stored, so the size is for gm/ID and
* noise rather than matching; twice the width at twice the current keeps
* VSG and the tail's headroom; bulk at VDD lifts the tail above VG0 =
* 0.13 V at ff_hot, where bulk = CS left the pair in triode (gain 1.7)
XP1  OM   INP  CS  VDD sg13_lv_pmos w=40u l=1u ng=8
XP2  OP   INN  CS  VDD sg13_lv_pmos w=40u l=1u ng=8
* 75 kohm loads (two 150 kohm in parallel) put the outputs at 0.3 V; the
* same rhigh as the bias, so the common mode follows VDD - VSG rather than
* the sheet resistance
* The loads also set the settling within AZ. With about 1 pF on each output
* it is 80 ns at tt and 130 ns with the loads cold at wcs, so a 99 mV jump
* of VG as AZ rises is within 0.2 mV at the release (khc_comp_az.sp, five
* corners, four crossings and tt at wcs and -40 C). At 150 kohm the outputs
* were still up to 10 mV off and settled on into the stored plates, which
* reversed 1 mV decisions after a 51 mV jump (khc_comp_tr.sp, ss_cold).
XL1  OM   VSS  VSS rhigh w=0.5u l=55u m=2
XL2  OP   VSS  VSS rhigh w=0.5u l=55u m=2

* 0.5 pF on each output: the latch's input gate draws its channel charge
* through the storage capacitor when CK rises, and without this the kick
* (about twice the input difference, opposite in sign) reversed large
* decisions when VG was stored 50 mV from VG0 (ff_hot)
XCO1 OM   VSS  cap_cmim w=18u l=18u
XCO2 OP   VSS  cap_cmim w=18u l=18u

* ---- storage: 0.34 pF cmim each, far plates reset to VB while AZ is high
XC1  SM   OM   cap_cmim w=15u l=15u
XC2  SP   OP   cap_cmim w=15u l=15u
XS1  SM   AZE  VB  VSS sg13_lv_nmos w=0.3u l=0.13u
XS2  SP   AZE  VB  VSS sg13_lv_nmos w=0.3u l=0.13u
* AZE = AZ or not EN: the switches also stay closed while the block is off,
* so that the far plates never float in run mode (a floating plate left the
* operating point without a solution at ss_cold and ss_hot)
XAI  AZB  AZ   VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XAN  AZB  AZ   VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XZP1 AZE  AZB  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XZP2 AZE  EN   VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XZN1 AZE  AZB  ZN  VSS sg13_lv_nmos w=0.6u l=0.13u
XZN2 ZN   EN   VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* ---- StrongARM latch, SR latch and output
XSA  SP   SM   CK   VBP  OUT  VDD  VSS  khc_comp_latch
.ends khc_comp

.subckt khc_comp_latch SP SM CK VBP OUT VDD VSS

* ---- StrongARM, PMOS input (SP rises when VG rises)
* clock inverter: CKB low turns the tail on and the resets off
XPC CKB CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNC CKB CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* tail: a switch, then about 6 uA from the preamplifier's bias, drawn only
* until the latch has decided. A tail switched straight to VDD ran the input
* pair at VSG = VDD - VB (1.0 V at ff_hot), where its gain before
* regeneration was too low to hide the cross-coupled pairs' mismatch. The
* mirror is short so that little gate charge is kicked into VBP as PT rises.
XMT PT  CKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMS P   VBP PT  VDD sg13_lv_pmos w=2u l=0.5u
* input pair 4/0.5 um, at a low overdrive on that tail: its offset, divided
* by the preamplifier's gain, is most of what is left after the auto-zero
XM1 X1  SP  P   VDD sg13_lv_pmos w=4u l=0.5u ng=1
XM2 X2  SM  P   VDD sg13_lv_pmos w=4u l=0.5u ng=1
* cross-coupled PMOS (sources on the input drains) and NMOS
XM3 ON1 ON2 X1  VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM4 ON2 ON1 X2  VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM5 ON1 ON2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM6 ON2 ON1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* resets to VSS while CK is low
XR1 X1  CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XR2 X2  CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XR3 ON1 CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XR4 ON2 CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- buffers and SR latch
* ON1 and ON2 each see one identical inverter, whose load does not depend
* on the state held by the latch
XIP1 R_N ON1 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XIN1 R_N ON1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP2 S_N ON2 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XIN2 S_N ON2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* Q = NAND(S_N, QB)
XQP1 Q   S_N VDD VDD sg13_lv_pmos w=1u l=0.13u
XQP2 Q   QB  VDD VDD sg13_lv_pmos w=1u l=0.13u
XQN1 Q   S_N q1  VSS sg13_lv_nmos w=1u l=0.13u
XQN2 q1  QB  VSS VSS sg13_lv_nmos w=1u l=0.13u
* QB = NAND(R_N, Q)
XBP1 QB  R_N VDD VDD sg13_lv_pmos w=1u l=0.13u
XBP2 QB  Q   VDD VDD sg13_lv_pmos w=1u l=0.13u
XBN1 QB  R_N b1  VSS sg13_lv_nmos w=1u l=0.13u
XBN2 b1  Q   VSS VSS sg13_lv_nmos w=1u l=0.13u
* output inverter from QB (OUT = Q)
XOP OUT QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XON OUT QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends khc_comp_latch
