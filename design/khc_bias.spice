* khc_bias -- bias of khucoilbias: IBIAS mirrors, VG0 and BIAS_OK
*
* Every bias of the IP comes from the 10 uA that the bench forces into
* IBIAS; nothing here is self-biased, and with IBIAS = 0 every branch is off.
*
* Ports
*   IBIAS    10 uA in, through two stacked NMOS diodes to VSS (about 0.6 V)
*   IB_DAC   10 uA sunk (cascoded NMOS mirror; khc_dac's PMOS diode above)
*   IB_OTA   10 uA sunk (cascoded NMOS mirror; khc_ota's PMOS diode above)
*   VG0      gate voltage of a 1/100 replica of the pass device M5 at one
*            DAC unit (394 nA, half a coil LSB in M5); 2 pF to VSS
*   BIAS_OK  full-swing digital, high when IBIAS is present (>= ~6 uA),
*            low when IBIAS <= 3 uA or absent
*   VDD,VSS  supply; NMOS bulks at VSS, PMOS bulks at VDD
*
* Mirror: IBIAS flows through two stacked NMOS diodes, the cascode MN0C
* over the reference MN0 (gate and drain at NG). The outputs MN1, MN2 (gate
* NG) and their cascodes MN1C, MN2C (gate IBIAS) are copies of that pair,
* finger for finger, so their sources sit at NG = VDS(MN0) whatever the
* load does. W/L = 1.5 at 10 uA (moderate inversion), 864 um2 each for a
* 1:1 ratio sigma below 0.2 %; cascodes W/L = 12 (weak inversion). IBIAS
* sits at VGS(MN0) + VGS(MN0C) (about 0.6 V); the outputs need about
* VGS(MN0) + 0.1 V.
* (Tried first: a low-voltage cascode on both sides, whose input cascode
* left saturation at ff_hot; then a separate 1 uA replica for the cascode
* gate, whose narrow fingers put the outputs 30 mV off NG.)

* BIAS_OK threshold: with R = 495 um x 0.5 um of rppd (about 255 kohm from its sheet
* resistance), IBIAS/2 * R
* meets the first inverter's threshold at 4.3 uA at tt, 3.5-5.2 uA over the
* five corners (rppd +-10 %, VDD +-10 %; benches/blocks/khc_bias_dc.sp).
*
* Simulated (IB_DAC and IB_OTA into PMOS diodes like khc_dac's), all
* [benches/blocks/khc_bias_dc.sp] at the five corners unless named:
*   IB_DAC/IBIAS: tt 1.0009, ss_hot 1.0001, ff_cold 1.0016, ss_cold 0.9996,
*   ff_hot 1.0020; with IB_DAC forced, -0.11 % at 0.4 V, -0.01 % at 0.45 V,
*   +0.06 % at 0.6 V, +0.14 % at 0.8 V at tt (-0.26 ... +0.18 % over the
*   five corners). Mismatch, 60 seeds, tt: sigma(IB_DAC/IBIAS) 0.19 %
*   [benches/blocks/khc_dac_mc.sp]
*   VG0: tt 264.8 mV, ss_hot 249.1 mV, ff_cold 276.3 mV, ff_hot 126.8 mV,
*   ss_cold 393.5 mV (MG0 at 383-419 nA)
*   own VDD current: 9.9 uA at tt, 8.9-10.7 uA over the corners (at tt
*   5.2 uA PMOS reference, 0.4 uA VG0, 4.3 uA through R with IBIAS present)
*   BIAS_OK rise threshold: tt 4.28 uA, ss_hot 3.48, ff_cold 5.22, ss_cold
*   3.63, ff_hot 5.12 uA; low (0 V) with IBIAS = 0 and VDD up
*   start-up (VDD ramp, then IBIAS 0 -> 10 uA): BIAS_OK rises 0.43-0.44 us
*   after IBIAS; VG0 within 5 mV 1.9-2.6 us after, DAC full scale within
*   0.2 % 2.1-2.7 us after (tt, ss_hot, ff_cold) [benches/blocks/khc_bias_tran.sp]
* Corner runs: the same deck with that corner's .lib, .temp and vdd lines
* (signoff/corners.toml).

.subckt khc_bias IBIAS IB_DAC IB_OTA VG0 BIAS_OK VDD VSS

* ---- reference and the two 10 uA outputs ----
XMN0C IBIAS  IBIAS NG  VSS sg13_lv_nmos w=48u l=4u  ng=2
XMN0  NG     NG    VSS VSS sg13_lv_nmos w=36u l=24u ng=2
XMN1C IB_DAC IBIAS S1  VSS sg13_lv_nmos w=48u l=4u  ng=2
XMN1  S1     NG    VSS VSS sg13_lv_nmos w=36u l=24u ng=2
XMN2C IB_OTA IBIAS S2  VSS sg13_lv_nmos w=48u l=4u  ng=2
XMN2  S2     NG    VSS VSS sg13_lv_nmos w=36u l=24u ng=2

* ---- PMOS reference, 5 uA: one finger of MN0 (no cascode; its ratio only
* sets VG0's current). A 3.6 um wide 1/10 copy was tried first: the narrow
* finger gave 0.72 uA instead of 1 uA at tt (0.61-0.80 over the corners).
XMN3  VP     NG    VSS VSS sg13_lv_nmos w=18u  l=24u ng=1
XMP0  VP     VP    VDD VDD sg13_lv_pmos w=25u  l=8u  ng=5

* ---- VG0: 1/100 replica of the pass device M5 (5 um fingers there; 4 x
* 4.5 um here), carrying one DAC unit from a PMOS copy ----
XMP2  VG0    VP    VDD VDD sg13_lv_pmos w=1.76u l=8u ng=1
XMG0  VG0    VG0   VSS VSS sg13_lv_nmos w=18u  l=0.13u ng=4
XCG0  VG0    VSS   cap_cmim w=36.5u l=36.5u

* ---- BIAS_OK: current comparator. A half-size copy of IBIAS (MN4) pulls
* node C down against a kit resistor from VDD; C falls through the first
* inverter's threshold near VDD/2 when IBIAS/2 * R > VDD/2 ----
XMN4  C      NG    VSS VSS sg13_lv_nmos w=18u  l=24u ng=1
* third terminal on VSS (substrate under the poly); the OSDI vmax warning
* on XRC shows only on gmin-stepping trial points (vmax = 9.9e9 V)
XRC   VDD    C     VSS rppd w=0.5u l=495u
XI1P  C1     C     VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XI1N  C1     C     VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P  C2     C1    VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XI2N  C2     C1    VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI3P  BIAS_OK C2   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XI3N  BIAS_OK C2   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends khc_bias
