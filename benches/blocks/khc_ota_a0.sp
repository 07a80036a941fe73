khc_ota unit test: open-loop DC gain A0 against the output level (tt)
* Run from the repository root (with the kit's .spiceinit there):
*   PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_ota_a0.sp
* Same open-loop servo as khc_ota_ac.sp (huge-L servo from OUT to INN, test
* deck only); Vsh = 0.25 / 0.4 / 0.6 / 0.8 / 1.0 V puts OUT near 0.26 / 0.41 /
* 0.61 / 0.81 / 1.01 V. Prints OUT and A0 (at 0.1 Hz) for each.
* Corner: tt, 1.2 V, 27 C; for another corner set the .lib lines (mos_ss/mos_ff,
* res_wcs/res_bcs, cap_wcs/cap_bcs), .temp and vdd as in signoff/corners.toml.
.param vdd=1.2 vsh=0.6
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include design/khc_ota.spice
Vdd vdd 0 {vdd}
Ib ib 0 10u
Rib ib 0 100meg
Vinp inp 0 dc 10m ac 1
Vsh out n1 {vsh}
Lsv n1 inn 1e6
Csv inn 0 1
Cl out 0 3.5p
Vz z 0 0
XO inp inn out ib z z z z z z z z z z 0 vg0 vdd 0 khc_ota
* VG0 as khc_bias makes it: an 18/0.13 um NMOS diode at one DAC unit
Ig0 vdd vg0 394n
XG0 vg0 vg0 0 0 sg13_lv_nmos w=18u l=0.13u ng=4
.control
set num_threads=1
foreach s 0.25 0.4 0.6 0.8 1.0
alterparam vsh=$s
reset
op
let out_v = v(out)
print out_v
ac dec 10 0.01 1
let a=db(v(out)/v(inp))
meas ac a0_db find a at=0.1
end
.endc
.end
