* khc_core: the drawn regulation core, khc_sense and khc_ota

.subckt khc_core FOOT VG VSD VR SSTAR INN IB CAL BAL HALF
+ T6 T5 T4 T3 T2 T1 T0 VG0 VDD VSS
Xsense FOOT VG VSD VR SSTAR VDD VSS khc_sense
Xota   VR INN VG IB CAL BAL HALF T6 T5 T4 T3 T2 T1 T0 SSTAR VG0 VDD VSS khc_ota
.ends khc_core
