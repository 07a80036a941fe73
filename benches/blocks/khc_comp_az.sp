* khc_comp preamplifier: gain, output level and settling within AZ
* Run from the repository root: PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_comp_az.sp
* AZ and EN high, CK low. VG0 (INN) = vcm from an ideal source, VG (INP)
* through 10 kohm into 3.5 pF. Two operating points at VG - VG0 = +-0.5 mV
* give the preamplifier's gain and its outputs' common mode. Transient: VG
* jumps by 99 mV at 0.1 us, as it can when AZ rises in the calibration
* (stored -49 mV, then +50 mV), and the deck prints the move of OP - OM and
* what is left of it 1 us later, when AZ would fall.
* Corner: tt, 1.2 V, 27 C; for another corner set the .lib lines (mos_ss/mos_ff,
* res_wcs/res_bcs, cap_wcs/cap_bcs), .temp, vdd and vcm (VG0 of that corner).
.param vdd=1.2 vcm=0.265 vp=0
.temp 27
.include design/khc_comp.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vg0 inn 0 {vcm}
Vg gs 0 dc {vcm+vp} pwl(0 {vcm} 0.1u {vcm} 0.101u {vcm+99m})
Rg gs inp 10k
Cg inp 0 3.5p
Vaz az 0 {vdd}
Ven en 0 {vdd}
Vck ck 0 0
X1 inp inn ck az en out vdd 0 khc_comp
.control
set num_threads=1

* gain and common mode from two operating points
alterparam vp = 0.5m
reset
op
let dp = v(x1.op) - v(x1.om)
let cm = (v(x1.om) + v(x1.op))/2
set dp = $&dp
set cm = $&cm
destroy all
alterparam vp = -0.5m
reset
op
let dn = v(x1.op) - v(x1.om)
let preamp_gain = ($dp - dn)/1m
let out_cm_v = $cm
let tail_node_v = v(x1.cs)
print preamp_gain out_cm_v tail_node_v
destroy all

* settling of a 99 mV jump of VG
alterparam vp = 0
reset
tran 1n 2.5u
let d = v(x1.op) - v(x1.om)
meas tran d0 find d at=0.099u
meas tran d1 find d at=1.1u
meas tran df find d at=2.4u
let jump_mv = 1000*(df - d0)
let left_1us_mv = 1000*(d1 - df)
print jump_mv left_1us_mv
.endc
.end
