* khc_comp -- calibration comparator of khucoilbias
*
* An auto-zeroed preamplifier ahead of a StrongARM latch. While AZ (the
* OTA's BAL) is high the OTA holds VG at its balanced level and the
* preamplifier's outputs are stored on two coupling capacitors whose far
* plates sit at VB. When AZ falls the plates are released, so the latch sees
* only how far VG has moved against VG0 since the release, times the
* preamplifier's gain. The balance level, VG0 and the preamplifier's own
* offset cancel, and the latch's offset is divided by the gain.
*
* Ports: INP (VG), INN (VG0), CK (decides on its rising edge, CK low =
* latch reset), AZ (high: store), EN (high: preamplifier biased, CAL),
* OUT (1 when VG has risen against VG0 since AZ fell, held by an SR latch
* until the next decision), VDD, VSS.
*
* Decision error, referred to the OTA's input, at the slowest corner
* (ss_hot: the open OTA moves VG by G = 11.3 mV per trim LSB of residual in
* the 2 us from the release to the clock, benches/blocks/khc_comp_decision.sp):
*   offset after the auto-zero  sigma 0.82 mV, mean -0.21 mV
*                               (khc_comp_os.sp at ss_hot, seeds 1-20)
*                               = 0.073 LSB sigma, -0.018 LSB mean
*   VG's move at zero residual  +0.08 mV = +0.007 LSB (release of BAL)
*   kickback into VG or VG0     none before the decision (the preamplifier's
*                               inputs never switch); after it 0.1-0.2 mV,
*                               gone within the next 1 us of BAL
*   4 sigma + |mean| + move     0.32 LSB, below the 0.5 LSB of the goal
* Same sum at tt 0.24 LSB (G 13.1, sigma 0.72 mV, move +0.15 mV) and at
* ff_hot 0.19 LSB (G 24.9, tt's sigma, move +1.66 mV); noise at the
* decision is not in the sum (no noise run of this path).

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
* tail 4 uA (twice the bias diode)
XPT  CS   VBP  VDD VDD sg13_lv_pmos w=4u l=2u
* 20/1 um at 2 uA each: near weak inversion, gain = CM / (n UT), 5 at
* ss_hot to 9 at ff_cold with the outputs at 0.23-0.35 V; its offset is
* stored, so the size is for noise rather than matching; bulk at VDD lifts
* the tail above VG0 = 0.13 V at ff_hot, where bulk = CS left the pair in
* triode (gain 1.7)
XP1  OM   INP  CS  VDD sg13_lv_pmos w=20u l=1u ng=4
XP2  OP   INN  CS  VDD sg13_lv_pmos w=20u l=1u ng=4
* 150 kohm loads put the outputs at 0.3 V (same rhigh as the bias, so
* the common mode follows VDD - VSG rather than the sheet resistance)
XL1  OM   VSS  VSS rhigh w=0.5u l=55u
XL2  OP   VSS  VSS rhigh w=0.5u l=55u

* 0.5 pF on each output (85 ns with the load): the latch's input gate draws
* its channel charge through the storage capacitor when CK rises, and
* without this the kick (about twice the input difference, opposite in sign)
* reversed large decisions when VG was stored 50 mV from VG0 (ff_hot)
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

* ---- StrongARM latch, PMOS input (SP rises when VG rises)
* clock inverter: CKB low turns the tail on and the resets off
XPC CKB CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNC CKB CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMT P   CKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* input pair 4/0.5 um: its offset, divided by the preamplifier's gain, is
* most of the 0.72 mV left after the auto-zero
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
.ends khc_comp
