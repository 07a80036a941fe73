khc_ota unit test: regulation-loop phase margin at code 1 and code 255 (tt)
* Run from the repository root (with the kit's .spiceinit there):
*   PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_ota_loop.sp
* Series voltage injection between VS and the OTA's INN (source ~1 ohm,
* load a gate): T = -V(vs)/V(inn), PM = 180 + phase(T) at |T| = 1.
* SIGN = 0: HA and LB on, each 0.22 ohm (test deck only); bond wires
* 25 mOhm + 1 nH on VBR, COILA, COILB and the sense star; VBR 120 mV.
* Corner: tt, 1.2 V, 27 C; for another corner set the .lib lines (mos_ss/mos_ff,
* res_wcs/res_bcs, cap_wcs/cap_bcs), .temp and vdd/vbr as in signoff/corners.toml.
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include design/khc_ota.spice
.include design/khc_sense.spice
.include benches/coil.spice
.param idac=100.5u vbr=0.12 vdd=1.2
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
Rlb coilb_i foot 0.22
Xcoil coila coilb coil
Xs foot vg vs vr sstar vdd 0 khc_sense
Idac vdd vr {idac}
Vinj inn vs dc 0 ac 1
Ib ib 0 10u
Rib ib 0 100meg
Vz z 0 0
XO vr inn vg ib z z z z z z z z z z 0 vg0 vdd 0 khc_ota
* VG0 as khc_bias makes it: an 18/0.13 um NMOS diode at one DAC unit
Ig0 vdd vg0 394n
XG0 vg0 vg0 0 0 sg13_lv_nmos w=18u l=0.13u ng=4
.control
set num_threads=1
foreach id 394n 100.5u
alterparam idac=$id
reset
op
echo "IDAC $id"
print v(vg) v(vs) v(vr)
ac dec 40 10 100meg
let t=-v(vs)/v(inn)
let tdb=db(t)
let tph=180/pi*cph(t)
meas ac fc_hz when tdb=0
meas ac phc find tph when tdb=0
let pm_deg=180+phc
print pm_deg
end
.endc
.end
