* khc_dac with an ideal 10 uA sink at IB (no khc_bias): headroom of the unit
* sources (VSD of MS7) and of the input cascode MDC at code 255, full-scale
* change with VR forced from 0 to 20 mV, code-0 leakage into VR, VDD current.
* Corner: tt, 1.2 V, 27 C; for another corner set the .lib line (mos_ss/mos_ff),
* .temp and vdd as in signoff/corners.toml.
* Run from the repository root: PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_dac_ideal.sp
.param vdd=1.2 c255=1 vrv=0
.temp 27
.include design/khc_dac.spice
.lib cornerMOSlv.lib mos_tt
VDD vdd 0 {vdd}
IB ib 0 10u
XD vr 0 ib d d d d d d d d vdd 0 khc_dac
VR vr 0 {vrv}
Vd d 0 {vdd*c255}
.control
set num_threads=1
op
let fs_vr0_ua = i(VR)*1e6
set fs0 = $&fs_vr0_ua
let vsd_src_v = v(vdd) - v(xd.n7)
let vsd_mdc_v = v(xd.nd) - v(ib)
let idd_ua = -i(VDD)*1e6
print fs_vr0_ua vsd_src_v vsd_mdc_v idd_ua
alterparam vrv=0.02
reset
op
let fs_vr20_ua = i(VR)*1e6
let fs_vr20_ppm = (fs_vr20_ua - $fs0)/$fs0*1e6
print fs_vr20_ua fs_vr20_ppm
alterparam c255=0
alterparam vrv=0
reset
op
let code0_na = i(VR)*1e9
print code0_na
.endc
.end
