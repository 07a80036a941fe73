khc_ota unit test: DC trip point of the coil-current limiter's comparator (tt)
* Run from the repository root (with the kit's .spiceinit there):
*   PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_ota_limdc.sp
* The OTA alone, INP (VR) at 21 mV, KGND at 0 V, OUT into 3.5 pF, trim 0,
* INN (VS) swept over 0.8 ... 1.2 x VRL in 2000 steps. Prints VRL and the INN at which the
* comparator trips (LZ falls through VDD/2, LE rises), and their difference.
* Corner: tt, 1.2 V, 27 C; for another corner set the .lib lines (mos_ss/mos_ff,
* res_wcs/res_bcs, cap_wcs/cap_bcs), .temp and vdd as in signoff/corners.toml.
.param vdd=1.2
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include design/khc_ota.spice
Vdd vdd 0 {vdd}
Ib ib 0 10u
Rib ib 0 100meg
Vinp inp 0 21m
Vinn inn 0 21m
Cl out 0 3.5p
Vz z 0 0
XO inp inn out ib z z z z z z z z z z 0 vg0 vdd 0 khc_ota
* VG0 as khc_bias makes it: an 18/0.13 um NMOS diode at one DAC unit
Ig0 vdd vg0 394n
XG0 vg0 vg0 0 0 sg13_lv_nmos w=18u l=0.13u ng=4
.control
set num_threads=1
op
let vrl_mv = v(xo.vrl)*1e3
print vrl_mv
set svrl = $&vrl_mv
let vh = v(vdd)/2
set svh = $&vh
let lo = 0.8*v(xo.vrl)
let hi = 1.2*v(xo.vrl)
let st = (hi-lo)/2000
dc Vinn $&lo $&hi $&st
meas dc vs_trip when v(xo.lz)=$svh fall=1
let vs_trip_mv = vs_trip*1e3
let trip_minus_vrl_mv = vs_trip_mv - $svrl
print vs_trip_mv trip_minus_vrl_mv
.endc
.end
