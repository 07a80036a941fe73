khc_ota unit test: DC transfer of the coil-current limiter's two paths (tt)
* Run from the repository root (with the kit's .spiceinit there):
*   PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_ota_limdc.sp
* The OTA alone, KGND at 0 V, OUT into 3.5 pF, trim 0.
* Demand clamp: INN at 20 mV, INP (VR) driven through 200 ohm (R3) from a
* source swept from VRL - 2 mV to VRL + 6 mV; prints VR - VRL where the
* shunt carries 1 uA and 20 uA (clamp_1ua_mv, clamp_20ua_mv: how sharply it
* holds) and the current drawn from VR with the source 2 mV below VRL
* (vr_idle_na: the idle shunt's leakage less the gate current of the two
* large pairs on VR; negative when the gates win).
* Surge path: INP at 20 mV, INN (VS) swept from 16 to 28 mV; prints VS - VR
* where LZ falls through VDD/2 (surge_trip_mv).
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
Vinp inps 0 20m
Rinp inps inp 200
Vinn inn 0 20m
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

* surge path
dc Vinn 0.016 0.028 10u
meas dc vs_trip when v(xo.lz)=$svh fall=1
let surge_trip_mv = (vs_trip - 0.020)*1e3
print surge_trip_mv

* demand clamp, through R3
alter vinn dc = 0.02
let lo = ($svrl - 2)*1e-3
let hi = ($svrl + 6)*1e-3
dc Vinp $&lo $&hi 5u
let ishunt = (v(inps) - v(inp))/200
let vd_mv = (v(inp) - $svrl*1e-3)*1e3
meas dc s1 when ishunt=1u rise=1
meas dc s20 when ishunt=20u rise=1
meas dc vd1 find vd_mv at=s1
meas dc vd20 find vd_mv at=s20
let vidle = ($svrl - 2)*1e-3
meas dc vr_idle find ishunt at=vidle
let clamp_1ua_mv = vd1
let clamp_20ua_mv = vd20
let vr_idle_na = vr_idle*1e9
print clamp_1ua_mv clamp_20ua_mv vr_idle_na
.endc
.end
