khc_ota unit test: trip point of the coil-current limiter against full scale (tt)
* Run from the repository root (with the kit's .spiceinit there):
*   PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_ota_limos.sp
* For mismatch, use the corner's _mismatch .lib sections and set a seed
* (.option seed=N); one seed is one sample.
* The OTA alone, INP (VR) at 20 mV, KGND at 0 V, trim 0. INN (VS) swept
* from 0.8 to 1.2 x VRL in 4000 steps; the comparator trips where LZ falls
* through VDD/2. VR at full scale is 255 x 394 nA through R3, and R3 is
* read from the replica chain (14 x R3 carrying its own current I_RL).
* Prints VRL, the comparator's offset (trip - VRL), the trip over VR(FS)
* and the trip's margin above VR(FS) in mV.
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
let vrfs_mv = 255*394n*v(xo.vrl)/(14*irl)*1e3
print vrl_mv vrfs_mv
set svrl = $&vrl_mv
set svrfs = $&vrfs_mv
let vh = v(vdd)/2
set svh = $&vh
let lo = 0.8*v(xo.vrl)
let hi = 1.2*v(xo.vrl)
let st = (hi-lo)/4000
dc Vinn $&lo $&hi $&st
meas dc vs_trip when v(xo.lz)=$svh fall=1
let lim_trip_mv = vs_trip*1e3
let lim_os_mv = lim_trip_mv - $svrl
let lim_trip_ratio = lim_trip_mv/$svrfs
let lim_margin_mv = lim_trip_mv - $svrfs
print lim_trip_mv lim_os_mv lim_trip_ratio lim_margin_mv
.endc
.end
