* khc_core -- the regulation core of khucoilbias: khc_sense + khc_ota
*
* This is the block that is drawn as one common-centroid layout later. Its
* inner wires (the 20 mA bus from M5 to M4, the Kelvin lines) are nets of
* their own here, brought out as ports, so that khc_analog carries their
* estimated resistance until the drawn core's extraction replaces them.
*
* Ports
*   FOOT        drain of the pass device (from the H-bridge's low switches)
*   VG          pass gate = OTA output
*   VSB, VSD    M5's source and M4's drains (the 20 mA bus between them)
*   VR          replica drain = OTA non-inverting input = DAC output
*   KGND, SSTAR M3's source (Kelvin line) and M4's source star
*   INN         OTA inverting input (the VS Kelvin tap arrives here)
*   IB          OTA bias: khc_bias sinks 10 uA from it
*   CAL BAL HALF T6..T0  calibration controls (full-swing digital)
*   VG0         khc_bias's VG0 (the comparator's reference), the OTA's
*               balance target in CAL
*   VDD VSS     supply and substrate
.subckt khc_core FOOT VG VSB VSD VR KGND SSTAR INN IB CAL BAL HALF
+ T6 T5 T4 T3 T2 T1 T0 VG0 VDD VSS
Xsense FOOT VG VSB VSD VR KGND SSTAR VDD VSS khc_sense
Xota   VR INN VG IB CAL BAL HALF T6 T5 T4 T3 T2 T1 T0 KGND VG0 VDD VSS khc_ota
.ends khc_core
