khc_ota unit test: CAL exit into the code-0 loop (tt)
* Run from the repository root (with the kit's .spiceinit there):
*   PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_ota_calexit.sp
* khc_ota + khc_sense, coil (benches/coil.spice) with 25 mohm + 1 nH bond
* wires on VBR, COILA, COILB and the sense star; VBR 120 mV; DAC at code 0.
* CAL = 1 until 6 us with two BAL phases (to 2 us, 5-6 us), HALF = 1 in CAL,
* trim word 0. Bridge of the test deck: HA on (0.22 ohm); HB on during CAL
* (coil shorted to VBR), off 0.2 us after CAL falls; LB closes at CAL exit;
* HB and LB are switch elements of the test deck only. VG0 is an 18/0.13 um
* NMOS diode at 394 nA as in khc_bias. Prints VG at exit, its extremes after
* it, and the peak coil current after exit (coil current = VBR source current).
* Corner: tt, 1.2 V, 27 C; for another corner set the .lib lines (mos_ss/mos_ff,
* res_wcs/res_bcs, cap_wcs/cap_bcs), .temp and vdd/vbr as in signoff/corners.toml.
.param vdd=1.2 vbr=0.12 texit=6u
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include design/khc_ota.spice
.include design/khc_sense.spice
.include benches/coil.spice
.options method=gear reltol=1e-4
Vdds vdds 0 {vdd}
Rdd vdds vdd 1
Cdd vdd 0 100n
Vbrs vbrs 0 {vbr}
Rbr vbrs vbrx 10m
Cbr vbrx 0 1u
Rb1 vbrx b1 25m
Lb1 b1 vbri 1n
Rb2 coila_i b2 25m
Lb2 b2 coila 1n
Rb3 coilb b3 25m
Lb3 b3 coilb_i 1n
Rb4 sstar b4 25m
Lb4 b4 0 1n
Rha vbri coila_i 0.22
Shb vbri coilb_i hbc 0 swm
Slb coilb_i foot lbc 0 swm
.model swm sw vt=0.6 vh=0.01 ron=0.22 roff=1g
Vhb hbc 0 pwl(0 1.2 {texit+0.2u} 1.2 {texit+0.201u} 0)
Vlb lbc 0 pwl(0 0 {texit} 0 {texit+0.001u} 1.2)
Xcoil coila coilb coil
Xs foot vg vs vr sstar vdd 0 khc_sense
Idac vdd vr 0
Ib ib 0 10u
Rib ib 0 100meg
Ccmp vg 0 20f
Ig0 vdd vg0 394n
XG0 vg0 vg0 0 0 sg13_lv_nmos w=18u l=0.13u ng=4
Vcal cals 0 pwl(0 {vdd} {texit} {vdd} {texit+1n} 0)
Rcal cals cal 1k
Vbal bals 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 5u 0 5.001u {vdd} {texit} {vdd} {texit+1n} 0)
Rbal bals bal 1k
Vh halfs 0 pwl(0 {vdd} {texit} {vdd} {texit+1n} 0)
Rh halfs half 1k
Vz z 0 0
XO vr vs vg ib cal bal half z z z z z z z sstar vg0 vdd 0 khc_ota
.control
set num_threads=1
save v(vg) i(vbrs) v(vg0)
tran 5n 40u
meas tran vg_at_exit find v(vg) at=5.99u
meas tran vg0_at_exit find v(vg0) at=5.99u
meas tran vg_max_after max v(vg) from=6u to=40u
meas tran vg_min_after min v(vg) from=6u to=40u
meas tran ipk min i(vbrs) from=6u to=40u
meas tran iend find i(vbrs) at=40u
meas tran vg_end find v(vg) at=40u
let coil_peak_ua = -ipk*1e6
let coil_end_ua = -iend*1e6
print coil_peak_ua coil_end_ua
.endc
.end
