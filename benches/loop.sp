loop -- phase margin of the regulation loop at code 1 and code 255
* Rows: pm_code1, pm_code255 (>= 55 deg). Series voltage injection at the
* OTA's inverting input: the loop is opened between the VS Kelvin line
* (source side, about 11 ohm) and the OTA's input (a gate), in a bench-only
* wrapper of khc_analog_open. T = -V(vsk)/V(inn); PM = 180 deg + phase of T
* where |T| = 1. Bridge supply: the corner's.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/design/khc_analog.spice
.subckt khc_loopbreak VDD VSS VBR COILA COILB IBIAS
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 SIGN
+ L_CAL L_BAL L_HALF L_CMPCK L_T6 L_T5 L_T4 L_T3 L_T2 L_T1 L_T0
+ CMP BIAS_OK
Xa VDD VSS VBR COILA COILB IBIAS
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 SIGN
+ L_CAL L_BAL L_HALF L_CMPCK L_T6 L_T5 L_T4 L_T3 L_T2 L_T1 L_T0
+ CMP BIAS_OK vsk inn khc_analog_open
Vinj inn vsk dc 0 ac 1
.ends khc_loopbreak
Xdut vdd vss vbr coila coilb ibias
+ code0 code1 code2 code3 code4 code5 code6 code7 sign
+ l_cal l_bal l_half l_cmpck l_t6 l_t5 l_t4 l_t3 l_t2 l_t1 l_t0
+ cmp bias_ok khc_loopbreak
Vsg d_sign 0 0
.options method=gear reltol=1e-4
.include $ROOT/benches/trim_search.inc
.control
* ---- code 1 ----
alter vc0 dc = $vd
op
let vg1 = v(xdut.xa.vg)
echo "vg_code1_v = $&vg1"
ac dec 40 1 100meg
let t1 = -v(xdut.vsk)/v(xdut.inn)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
let t1dc = real(t1[0])
let t1db0 = t1db[0]
echo "t0_code1_db = $&t1db0"
if t1dc <= 0
  echo "loop gain at code 1 is not negative feedback at 1 Hz"
  quit 1
end
meas ac fc1 when t1db=0 fall=1
meas ac ph1 find t1ph at=fc1
let pm1 = 180 + ph1
echo "fc_code1_hz = $&fc1"
echo "pm_code1_deg = $&pm1"
* ---- code 255 ----
foreach k 1 2 3 4 5 6 7
  alter vc$k dc = $vd
end
op
let vg255 = v(xdut.xa.vg)
echo "vg_code255_v = $&vg255"
ac dec 40 1 100meg
let t2 = -v(xdut.vsk)/v(xdut.inn)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
let t2dc = real(t2[0])
let t2db0 = t2db[0]
echo "t0_code255_db = $&t2db0"
if t2dc <= 0
  echo "loop gain at code 255 is not negative feedback at 1 Hz"
  quit 1
end
meas ac fc2 when t2db=0 fall=1
meas ac ph2 find t2ph at=fc2
let pm2 = 180 + ph2
echo "fc_code255_hz = $&fc2"
echo "pm_code255_deg = $&pm2"
.endc
.end
