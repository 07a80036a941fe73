* khc_hbridge DC: on-resistance of each switch at about 20 mA (both
* directions) and the block's static VDD current in each state. Coil 1 ohm
* and a foot resistor (pass + sense stand-in) sized for 20 mA from VBR.
* Corner: tt, 1.2 V, VBR 0.12 V, 27 C; for another corner set the .lib lines
* (mos_ss/mos_ff, dio_ss/dio_ff), .temp and vdd/vbr as in signoff/corners.toml.
* Run from the repository root: PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_hbridge_dc.sp
.param vdd=1.2 vbr=0.12 rfoot={vbr/0.02-1.37} prun=1 psg=0
.temp 27
.include design/khc_hbridge.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
Vdd vdd 0 {vdd}
Vbr vbr 0 {vbr}
Rcoil coila coilb 1
Rf foot 0 {rfoot}
Vrun run 0 {vdd*prun}
Vsgn sign 0 {vdd*psg}
X1 vbr coila coilb foot run sign vdd 0 khc_hbridge
.control
set num_threads=1
op
let i_sign0_ma = -i(Vbr)*1e3
let ron_ha_ohm = (v(vbr)-v(coila))/(-i(Vbr))
let ron_lb_ohm = (v(coilb)-v(foot))/(-i(Vbr))
let idd_sign0_na = -i(Vdd)*1e9
print i_sign0_ma ron_ha_ohm ron_lb_ohm idd_sign0_na
alterparam psg=1
reset
op
let i_sign1_ma = -i(Vbr)*1e3
let ron_hb_ohm = (v(vbr)-v(coilb))/(-i(Vbr))
let ron_la_ohm = (v(coila)-v(foot))/(-i(Vbr))
let idd_sign1_na = -i(Vdd)*1e9
print i_sign1_ma ron_hb_ohm ron_la_ohm idd_sign1_na
alterparam prun=0
reset
op
let idd_freewheel_na = -i(Vdd)*1e9
print idd_freewheel_na
.endc
.end
