* khc_core -- the regulation core of khucoilbias: khc_sense + khc_ota
*
* The block that is drawn (layout/khc_core.py). The 20 mA path (FOOT, M5,
* the drain bus, M4, the source star) and the Kelvin lines are inside it:
* VSD is the VS tap, a current-free line from the centroid of M4's drains,
* and the replica's source and the OTA's reference meet M4's source star by
* their own lines. khc_analog joins VSD to INN through the short line
* between the two pins, so that the loop bench can break the loop there.
*
* Ports
*   FOOT        drain of the pass device (from the H-bridge's low switches)
*   VG          pass gate = OTA output
*   VSD         VS tap (Kelvin line from the centroid of M4's drains)
*   VR          replica drain = OTA non-inverting input = DAC output
*   SSTAR       M4's source star: the 20 mA leaves here for the VSS pad, and
*               the DAC's dump current comes back here
*   INN         OTA inverting input
*   IB          OTA bias: khc_bias sinks 10 uA from it
*   CAL BAL HALF T6..T0  calibration controls (full-swing digital)
*   VG0         khc_bias's VG0 (the comparator's reference), the OTA's
*               balance target in CAL
*   VDD VSS     supply and substrate
.subckt khc_core FOOT VG VSD VR SSTAR INN IB CAL BAL HALF
+ T6 T5 T4 T3 T2 T1 T0 VG0 VDD VSS
Xsense FOOT VG VSD VR SSTAR VDD VSS khc_sense
Xota   VR INN VG IB CAL BAL HALF T6 T5 T4 T3 T2 T1 T0 SSTAR VG0 VDD VSS khc_ota
.ends khc_core
