* khc_bias: IBIAS mirrors, VG0 and BIAS_OK

.subckt khc_bias IBIAS IB_DAC IB_OTA VG0 BIAS_OK VDD VSS

* ---- reference and the two 10 uA outputs ----
* The outputs and their cascodes copy the stacked input pair finger for
* finger, so their sources sit at NG whatever the load does. W/L = 1.5 at
* 10 uA and 864 um2 each for a 1:1 sigma below 0.2 %; cascodes at W/L = 12.
* A low-voltage cascode on both sides left saturation at ff_hot, and a
* separate 1 uA replica for the cascode gate put the outputs 30 mV off NG.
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
* 495 x 0.5 um of rppd (about 255 kohm) trips at 3.5-5.2 uA of IBIAS over
* the corners, rppd and VDD each +-10 %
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
