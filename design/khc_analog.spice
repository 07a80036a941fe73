* khc_analog: the analog level above the leaf blocks

* Wires carry estimated loads for a 0.5 x 0.5 mm floor plan: a few tens of
* mohm/sq on the thick top metals, 0.1 ohm/sq on thin metal. The 20 mA path
* inside khc_core, its Kelvin lines and the gate line are in the core's
* drawn netlist instead. The drain bus from M5 to M4 (about 3 mohm, outside
* the sense loop) has no node in the core's schematic; it costs 60 uV of
* the pass device's headroom at 20 mA.

* khc_analog_open brings the VS Kelvin line out as VSK (at the sense array)
* and INN (at the OTA), so that the loop bench can break the loop there;
* khc_analog joins them.
.subckt khc_analog_open VDD VSS VBR COILA COILB IBIAS
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 SIGN
+ L_CAL L_BAL L_HALF L_CMPCK L_T6 L_T5 L_T4 L_T3 L_T2 L_T1 L_T0
+ CMP BIAS_OK VSK INN

* ---- bias -------------------------------------------------------------
Xbias IBIAS ib_dac ib_ota vg0 bias_ok_a VDD VSS khc_bias

* ---- DAC: code forced to 0 while CAL, through kit cells ---------------
Xrun  run   L_CAL VDD VSS sg13g2_inv_1
Xd0   d0    CODE0 run VDD VSS sg13g2_and2_1
Xd1   d1    CODE1 run VDD VSS sg13g2_and2_1
Xd2   d2    CODE2 run VDD VSS sg13g2_and2_1
Xd3   d3    CODE3 run VDD VSS sg13g2_and2_1
Xd4   d4    CODE4 run VDD VSS sg13g2_and2_1
Xd5   d5    CODE5 run VDD VSS sg13g2_and2_1
Xd6   d6    CODE6 run VDD VSS sg13g2_and2_1
Xd7   d7    CODE7 run VDD VSS sg13g2_and2_1
Xdac  vr_d kgnd_c ib_dac d0 d1 d2 d3 d4 d5 d6 d7 VDD VSS khc_dac
* VR line from the DAC to the core
Rvr   vr_d vr 5
Cvr   vr VSS 0.1p

* ---- core: sense, replica, pass and OTA --------------------------------
Xcal  cal_b  L_CAL  VDD VSS sg13g2_buf_1
Xbal  bal_b  L_BAL  VDD VSS sg13g2_buf_1
Xhalf half_b L_HALF VDD VSS sg13g2_buf_1
Xt6   t6 L_T6 VDD VSS sg13g2_buf_1
Xt5   t5 L_T5 VDD VSS sg13g2_buf_1
Xt4   t4 L_T4 VDD VSS sg13g2_buf_1
Xt3   t3 L_T3 VDD VSS sg13g2_buf_1
Xt2   t2 L_T2 VDD VSS sg13g2_buf_1
Xt1   t1 L_T1 VDD VSS sg13g2_buf_1
Xt0   t0 L_T0 VDD VSS sg13g2_buf_1
Xcore foot_c vg vsd vr sstar INN ib_ota cal_b bal_b half_b
+ t6 t5 t4 t3 t2 t1 t0 vg0 VDD VSS khc_core
* VS line from the core's tap pin towards the OTA's input pin (current-free)
Rvs   vsd VSK 10
Cvs   VSK VSS 0.2p
* DAC dump line to M4's source star: 100.5 uA at most, 5 uV
Rkgd  sstar kgnd_c 50m
* M4's source star to the VSS pad, TopMetal at 20 mA
Rss   sstar VSS 5m

* ---- H-bridge --------------------------------------------------------
Xsign sign_b SIGN VDD VSS sg13g2_buf_1
Xhb   vbr_i coila_i coilb_i foot_h run sign_b VDD VSS khc_hbridge
* VBR, COILA, COILB and FOOT buses, TopMetal at 20 mA
Rvbr  VBR vbr_i 5m
Rca   COILA coila_i 5m
Rcb   COILB coilb_i 5m
Rft   foot_h foot_c 5m

* ---- comparator (VG against VG0), clocked by khc_cal -----------------
Xck   ck L_CMPCK VDD VSS sg13g2_buf_1
Xcmp  vg vg0 ck bal_b cal_b cmp_a VDD VSS khc_comp
Xco   CMP cmp_a VDD VSS sg13g2_buf_1
Xbo   BIAS_OK bias_ok_a VDD VSS sg13g2_buf_1
.ends khc_analog_open

.subckt khc_analog VDD VSS VBR COILA COILB IBIAS
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 SIGN
+ L_CAL L_BAL L_HALF L_CMPCK L_T6 L_T5 L_T4 L_T3 L_T2 L_T1 L_T0
+ CMP BIAS_OK
Xa VDD VSS VBR COILA COILB IBIAS
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 SIGN
+ L_CAL L_BAL L_HALF L_CMPCK L_T6 L_T5 L_T4 L_T3 L_T2 L_T1 L_T0
+ CMP BIAS_OK vsk vsk khc_analog_open
.ends khc_analog
