khc_ota unit test: the CAL / BAL sequence of the power-up search (tt)
* Run from the repository root (with the kit's .spiceinit there):
*   PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_ota_cal.sp
* CAL = 1 throughout, HALF = 1, T6 = 1. An input offset is made by a current
* sink Ios on the folding node X1 (a test-deck probe on the flattened node
* xo.x1; a sink there raises OUT like a positive input offset). Two DC sweeps
* of Ios with BAL = 0 find where OUT crosses VG0 for word A (M = 2) and word
* B (M = 4); Ios is then set so that the residual is +1.9 LSB with word A and
* -0.1 LSB with word B. Transient: BAL = 1 until 1 us, released with word A;
* at 4 us word B and BAL = 1 again, released at 5 us. OUT drives khc_sense's
* pass gate and a 20 fF comparator input; VG0 is an 18/0.13 um NMOS diode at
* 394 nA as in khc_bias. Digital inputs through 1 kohm, 1 ns edges.
* Prints OUT - VG0 2 us after each release, the last crossing of VG0 after
* the second release, and the block's VDD current with BAL = 1 and after.
* Corner: tt, 1.2 V, 27 C; for another corner set the .lib lines (mos_ss/mos_ff,
* res_wcs/res_bcs, cap_wcs/cap_bcs), .temp and vdd as in signoff/corners.toml.
.param vdd=1.2 w1=1 w2=0 wb=1
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include design/khc_ota.spice
.include design/khc_sense.spice
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vdg vdg 0 {vdd}
Ib ib 0 10u
Rib ib 0 100meg
Rinp inp 0 200
Rinn inn 0 1
Xs foot out vs inp 0 vdg 0 khc_sense
Rft foot 0 1g
Ccmp out 0 20f
Ig0 vdg vg0 394n
XG0 vg0 vg0 0 0 sg13_lv_nmos w=18u l=0.13u ng=4
Ios xo.x1 0 0
Vcal cals 0 {vdd}
Rcal cals cal 1k
Vh halfs 0 {vdd}
Rh halfs half 1k
V6 t6s 0 {vdd}
R6 t6s t6 1k
V1 t1s 0 dc {vdd*w1} pwl(0 {vdd} 4u {vdd} 4.001u 0)
R1 t1s t1 1k
V2 t2s 0 dc {vdd*w2} pwl(0 0 4u 0 4.001u {vdd})
R2 t2s t2 1k
Vbal bals 0 dc {vdd*wb} pwl(0 {vdd} 1u {vdd} 1.001u 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0)
Rbal bals bal 1k
Vz z 0 0
XO inp inn out ib cal bal half t6 z z z t2 t1 z 0 vg0 vdd 0 khc_ota
.control
set num_threads=1
* trip currents for word A (M = 2) and word B (M = 4), BAL = 0
alterparam wb=0
reset
dc Ios -20n 20n 0.02n
let vx = v(out)-v(vg0)
meas dc trip_a when vx=0
set sta = $&trip_a
alterparam w1=0
alterparam w2=1
reset
dc Ios -20n 20n 0.02n
let vx = v(out)-v(vg0)
meas dc trip_b when vx=0
set stb = $&trip_b
let lsb_na = ( $stb - $sta ) / 2 * 1e9
let ios = $stb - 0.1 * ( $stb - $sta ) / 2
print lsb_na ios
set sios = $&ios
* DC values for the transient's operating point = the sources at t = 0
alterparam w1=1
alterparam w2=0
alterparam wb=1
reset
alter Ios dc=$sios
tran 2n 8u
let vx = v(out)-v(vg0)
meas tran vx_a find vx at=3u
meas tran vx_b find vx at=7u
meas tran t_cross when vx=0 cross=last
meas tran idd_bal avg i(vdd) from=4.2u to=4.9u
meas tran idd_run avg i(vdd) from=6u to=7u
let out_minus_vg0_2us_after_a_mv = vx_a*1e3
let out_minus_vg0_2us_after_b_mv = vx_b*1e3
let t_cross_after_b_us = (t_cross - 5.0005u)*1e6
let idd_bal_ua = -idd_bal*1e6
let idd_cal_resolve_ua = -idd_run*1e6
print out_minus_vg0_2us_after_a_mv out_minus_vg0_2us_after_b_mv t_cross_after_b_us idd_bal_ua idd_cal_resolve_ua
.endc
.end
