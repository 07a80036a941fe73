* khc_hbridge gate sense (khc_hb_sense): DC threshold, the gate voltage at
* which the sense output S crosses VDD/2 (rising).
* Corner: tt, 1.2 V, 27 C; for another corner set the .lib line (mos_ss/mos_ff),
* .temp and vdd as in signoff/corners.toml.
* Run from the repository root: PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_hbridge_sense.sp
.param vdd=1.2
.temp 27
.include design/khc_hbridge.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
Vdd vdd 0 {vdd}
Vg g 0 0
X1 g s vdd 0 khc_hb_sense
.control
set num_threads=1
op
let vh = v(vdd)/2
set svh = $&vh
dc Vg 0 $&v(vdd) 1m
meas dc sense_threshold_v find v(g) when v(s)=$svh rise=1
.endc
.end
