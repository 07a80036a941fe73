* khc_comp -- StrongARM comparator with an SR latch, for the calibration of khucoilbias
*
* Compares INP (= VG, the open OTA output) with INN (= VG0, 0.3-0.45 V). On
* the rising edge of CK it decides; OUT = 1 when V(INP) > V(INN), and the SR
* latch holds OUT until the next decision. CK low = reset: tail off, the four
* internal nodes discharged to VSS, no static current.
*
* PMOS input pair: the reference VG0 sits at 0.3-0.45 V, where an NMOS pair
* would be near cut-off; INP may sit at either rail (a PMOS at VDD is simply
* off, and the other side wins). Being a flipped StrongARM, the outputs
* reset low and the winner rises: ON2 (the INN side) rises when INP > INN.
*
* Sizes: the input pair is small (1u/0.13u) to keep the kickback into the
* 2-3.5 pF input nodes below 1 mV; its offset (tens of mV) is divided by the
* OTA's gain when referred to the regulator (architecture: 10 mV -> < 1 uV).
*
* Ports: INP, INN inputs; CK clock from a kit standard cell (0 / VDD);
*        OUT decision (0 / VDD); VDD, VSS.
*
* Simulated (benches/blocks/khc_comp_tr.sp at tt, ss_hot, ff_cold, each
* corner = the same deck with that corner's .lib, .temp and vdd lines,
* signoff/corners.toml; khc_comp_kick.sp at tt and ff_cold; khc_comp_os.sp):
*   +-1 mV around VG0 = 0.35 V and VG at either rail decided right, held
*   through reset: tt, ss_hot, ff_cold (khc_comp_tr.sp); +-1 mV also right at
*   VG0 = 0.2, 0.45, 0.5 V behind 1 Mohm (khc_comp_kick.sp, tt and ff_cold).
*   CK to OUT 0.60-0.65 ns (tt), 1.03-1.11 ns (ss_hot), 0.35-0.38 ns
*   (ff_cold) (khc_comp_tr.sp).
*   Kickback: VG -0.29..+0.32 mV (10 kohm + 3.5 pF, khc_comp_tr.sp),
*   -0.14..+0.43 mV with VG at the rails or behind 1 Mohm; VG0 -0.56..+0.65 mV
*   over VG0 0.2-0.5 V (tt, khc_comp_kick.sp); VG0 up to +0.70 mV at ff_cold
*   (khc_comp_tr.sp), +0.78 mV at VG0 = 0.2 V (khc_comp_kick.sp, ff_cold).
*   Offset sigma 15.5 mV (n - 1), mean -0.85 mV, worst 36.7 mV
*   (mos_tt_mismatch, seeds 1-20, VG0 = 0.35 V, khc_comp_os.sp).
*   VDD: 0.55 nA idle (CK low), 58 nA mean clocked at 1 MHz (tt,
*   khc_comp_tr.sp).

.subckt khc_comp INP INN CK OUT VDD VSS
* clock inverter: CKB low turns the tail on and the resets off
XPC CKB CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNC CKB CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* tail
XMT P   CKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* input pair, small for low kickback
XM1 X1  INP P   VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM2 X2  INN P   VDD sg13_lv_pmos w=1u l=0.13u ng=1
* cross-coupled PMOS (sources on the input drains) and NMOS
XM3 ON1 ON2 X1  VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM4 ON2 ON1 X2  VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM5 ON1 ON2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM6 ON2 ON1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* reset switches to VSS while CK is low
XR1 X1  CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XR2 X2  CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XR3 ON1 CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XR4 ON2 CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* buffer inverters: ON1 and ON2 each see one identical inverter input whose
* capacitance does not depend on the state held by the SR latch. (Driving the
* SR gates directly gave a state-dependent load that flipped 1 mV decisions:
* khc_comp_tr.sp on the first cut, tt; that cut is not kept.)
XIP1 R_N ON1 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XIN1 R_N ON1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP2 S_N ON2 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XIN2 S_N ON2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* SR latch of two NAND gates, active-low inputs: S_N = 0 sets Q, R_N = 0
* clears it, both high (reset phase) hold.
* Q = NAND(S_N, QB)
XQP1 Q   S_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XQP2 Q   QB  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XQN1 Q   S_N q1  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XQN2 q1  QB  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* QB = NAND(R_N, Q)
XBP1 QB  R_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBP2 QB  Q   VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBN1 QB  R_N b1  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XBN2 b1  Q   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* output inverter from QB (OUT = Q), drives the logic's input
XOP OUT QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XON OUT QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends khc_comp
