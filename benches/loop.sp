loop -- phase margin of the regulation loop at code 1 and code 255
* Rows: pm_code1, pm_code255 (>= 55 deg). Series voltage injection at the
* OTA's inverting input: the loop is opened between the VS Kelvin line
* (source side, about 11 ohm) and the OTA's input (a gate), in a bench-only
* wrapper of khc_analog_open. The OTA amplifies VR - INN, and the coil
* current's return through the ground path that M4's source star shares
* with the replica moves VR as well (about 3 % of VS), so the return ratio
* is taken against VR: with e = V(VR) - V(INN) the OTA's input and
* r = V(VR) - V(VSK) what the loop returns, T = -r/e (for a loop that does
* not move VR this is the usual -V(VSK)/V(INN)). The deck writes T(f)
* from 1 mHz; benches/meas/post.py finds PM = 180 deg + the unwrapped phase
* of T where |T| first falls through 1, and fails unless T is positive
* (negative feedback) and above 1 at 1 mHz. Bridge supply: the corner's.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/rig_code.inc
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
* 100 pA and 1 fC of tolerance: with the drawn core's extraction, runs at
* ss_cold and ff_cold stopped where the clamp diodes' 150 um squares turn
* on (timestep too small, or every fallback of an operating point failed)
.options abstol=1e-10 chgtol=1e-15
.include $ROOT/benches/trim_search.inc
.control
set wr_singlescale
* ---- code 1 ----
alter vc0 dc = $vd
destroy all
op
let vg1 = v(xdut.xa.vg)
echo "vg_code1_v = $&vg1"
ac dec 40 1m 100meg
let lg = -(v(xdut.xa.vr) - v(xdut.vsk))/(v(xdut.xa.vr) - v(xdut.inn))
wrdata loop_code1.txt lg
* ---- code 255 ----
foreach k 1 2 3 4 5 6 7
  alter vc$k dc = $vd
end
destroy all
op
let vg255 = v(xdut.xa.vg)
echo "vg_code255_v = $&vg255"
ac dec 40 1m 100meg
let lg = -(v(xdut.xa.vr) - v(xdut.vsk))/(v(xdut.xa.vr) - v(xdut.inn))
wrdata loop_code255.txt lg
.endc
.end
