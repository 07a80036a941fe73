* khc_hbridge sizing: Ron*W of sg13_lv_nmos at L = 0.13 um, 100 um in 20
* fingers of 5 um (the switches' finger), gate at VDD, source at VBR, VDS
* 10 mV. Prints ron_w_ohm_um.
* Corner: tt, 1.2 V, VBR 0.12 V, 27 C; for another corner set the .lib line
* (mos_ss/mos_ff), .temp and vdd/vbr as in signoff/corners.toml.
* Run from the repository root: PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_hbridge_ron.sp
.param vdd=1.2 vbr=0.12
.temp 27
.lib cornerMOSlv.lib mos_tt
Vg g 0 {vdd}
Vs s 0 {vbr}
Vd d 0 {vbr+0.01}
XM1 d g s 0 sg13_lv_nmos w=100u l=0.13u ng=20
.control
set num_threads=1
op
let ron_w_ohm_um = 0.01/(-i(Vd))*100
print ron_w_ohm_um
.endc
.end
