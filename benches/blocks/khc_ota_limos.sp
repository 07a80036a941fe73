khc_ota unit test: the coil-current limiter's trips against full scale (tt)
* Run from the repository root (with the kit's .spiceinit there):
*   PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_ota_limos.sp
* For mismatch, use the corner's _mismatch .lib sections and set a seed
* (.option seed=N); one seed is one sample.
* The OTA alone, KGND at 0 V, trim 0. VR at full scale is 255 x 394 nA
* through R3, and R3 is read from the replica chain (7 1/3 fingers of twice
* R3 carrying their own current I_RL).
* Demand clamp: INN at 20 mV, INP (VR) swept from VRL - 4 mV to VRL + 4 mV;
* the clamp engages where its shunt gate CZ rises through 0.3 V. Prints
* clamp_os_mv (that VR - VRL), clamp_over_fs (that VR over VR(FS)) and
* clamp_margin_mv (that VR - VR(FS)).
* Surge path: INP at 20 mV, INN (VS) swept from 16 to 28 mV; the comparator
* trips where LZ falls through VDD/2. Prints surge_trip_mv (that VS - VR).
.param vdd=1.2
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include design/khc_ota.spice
Vdd vdd 0 {vdd}
Ib ib 0 10u
Rib ib 0 100meg
Vinp inp 0 20m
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
let irl = @n.xo.xlr5.nsg13_lv_pmos[ids]
let vrfs_mv = 255*394n*v(xo.vrl)/(14.6667*irl)*1e3
print vrl_mv vrfs_mv
set svrl = $&vrl_mv
set svrfs = $&vrfs_mv
let vh = v(vdd)/2
set svh = $&vh

* surge path
dc Vinn 0.016 0.028 10u
meas dc vs_trip when v(xo.lz)=$svh fall=1
let surge_trip_mv = (vs_trip - 0.020)*1e3
print surge_trip_mv

* demand clamp
alter vinn dc = 0.02
let lo = ($svrl - 4)*1e-3
let hi = ($svrl + 4)*1e-3
dc Vinp $&lo $&hi 5u
meas dc vr_clamp when v(xo.cz)=0.3 rise=1
let clamp_os_mv = vr_clamp*1e3 - $svrl
let clamp_over_fs = vr_clamp*1e3/$svrfs
let clamp_margin_mv = vr_clamp*1e3 - $svrfs
print clamp_os_mv clamp_over_fs clamp_margin_mv
.endc
.end
