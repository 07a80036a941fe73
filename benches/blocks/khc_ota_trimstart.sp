khc_ota trim reference after IB arrives (tt)
* Run from the repository root (with the kit's .spiceinit there):
*   PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_ota_trimstart.sp
* IB steps from 0 to 10 uA at 1 us (0.5 us ramp) with the trim word at 0,
* so bit 5's 32 units flow into the dump node DM. Prints the times after the
* step from which bit 5's current stays within 10 % and 1 % of its final
* value, and the time VBN takes to reach 99 % of its final value.
* Corner: tt; for another corner set the .lib lines (mos_ss/mos_ff,
* res_wcs/res_bcs, cap_wcs/cap_bcs), .temp and vdd as in signoff/corners.toml.
.param vdd=1.2
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include design/khc_ota.spice
Vdd vdd 0 {vdd}
Ib ib 0 pwl(0 0 1u 0 1.5u 10u)
Rib ib 0 100meg
Vinp inp 0 0
Vinn inn 0 0
Cl out 0 3.5p
Vz z 0 0
XO inp inn out ib z z z z z z z z z z 0 vg0 vdd 0 khc_ota
* VG0 as khc_bias makes it: an 18/0.13 um NMOS diode at one DAC unit
Ig0 vdd vg0 394n
XG0 vg0 vg0 0 0 sg13_lv_nmos w=18u l=0.13u ng=4
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(xo.vbn) @n.xo.xmt5.nsg13_lv_pmos[ids]
tran 50n 200u 0 200n
let i5 = @n.xo.xmt5.nsg13_lv_pmos[ids]
let i5end = i5[length(i5) - 1]
let vbn = v(xo.vbn)
let vbnend = vbn[length(vbn) - 1]
* the last entry into each band, counted from the step
meas tran t10 when i5=0.9*i5end cross=last
meas tran t1 when i5=0.99*i5end cross=last
meas tran tvbn when vbn=0.99*vbnend cross=last
let settle10_us = (t10 - 1u)*1e6
let settle1_us = (t1 - 1u)*1e6
let vbn99_us = (tvbn - 1u)*1e6
let i5_na = i5end*1e9
print i5_na settle10_us settle1_us vbn99_us
.endc
.end
