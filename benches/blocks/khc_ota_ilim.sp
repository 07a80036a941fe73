khc_ota unit test: the coil-current limiter (review R8), tt
* Run from the repository root (with the kit's .spiceinit there):
*   PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_ota_ilim.sp
* khc_ota + khc_sense + khc_hbridge as khc_analog joins them (bus, Kelvin
* lines and their estimated resistances), the coil (1 ohm + 10 uH, 20 pF)
* with 25 mohm + 1 nH bond wires on VBR, COILA, COILB and VSS; VDD through
* 1 ohm; the DAC and khc_bias replaced by ideal sources (test deck only).
* Run 1: reversal code -255 -> +255 (SIGN 1 -> 0 at 2 us), VBR 120 mV.
* Run 2: VBR 0 -> 140 mV in 100 ns at 2 us, code +255, VG wound up before.
* Run 3: the DAC at 1.2 x full scale with IB at 10 uA, from its operating
* point, 100 us: the demand clamp holds the current.
* Runs 1 and 2 print the coil winding's peak current (limit 25 mA), its
* least value in the 10 us from the first crossing of 0.999 of the peak
* (the surge path lands the current instead of cutting it to zero) and the
* time from the edge until the current last leaves final +- 78 uA; run 1
* also the extremes of VS in the 200 ns after the bridge edge. Run 3 prints
* the mean and the peak to peak of the current over its last 60 us.
* For other corners edit the model section, .temp, vdd and vbr (the corner
* figures in design/khc_ota.spice used VBR 140 mV at ss_hot and ff_cold).
.param vdd=1.2 vbr=0.12
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include design/khc_ota.spice
.include design/khc_sense.spice
.include design/khc_hbridge.spice
.include sg13g2_stdcell.spice
.options method=gear reltol=1e-4
Vdds vdds 0 {vdd}
Rdd vdds vdd 1
Cdd vdd 0 100n
Vbrs vbrs 0 pwl(0 {vbr} 1 {vbr})
Rbr vbrs vbrx 10m
Cbr vbrx 0 1u
Rbw vbrx vb1 25m
Lbw vb1 vbr 1n
Rwa coila wa1 25m
Lwa wa1 ca 1n
Rwb coilb wb1 25m
Lwb wb1 cb 1n
Vicoil ca ca2 0
Rc ca2 cm 1
Lc cm cb 10u
Cc ca2 cb 20p
Vrun runs 0 {vdd}
Vsgn sgns 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Xbr run runs vdd 0 sg13g2_buf_1
Xbs sign sgns vdd 0 sg13g2_buf_1
X1 vbr coila coilb foot run sign vdd 0 khc_hbridge
Xs foot vg vsd vr sstar vdd vss khc_sense
Rvs vsd vsk 10
Cvs vsk vss 0.2p
Rkg sstar kgnd 50m
Rss sstar vss 5m
Rbs vss vs1 25m
Lbs vs1 0 1n
Cvg vg vss 0.2p
Cvr vr vss 0.1p
Idac vdd vr 100.5u
Ib ib vss 10u
Rib ib vss 100meg
Vz z 0 0
XO vr vsk vg ib z z z z z z z z z z kgnd vg0 vdd vss khc_ota
* VG0 as khc_bias makes it: an 18/0.13 um NMOS diode at one DAC unit
Ig0 vdd vg0 394n
XG0 vg0 vg0 vss vss sg13_lv_nmos w=18u l=0.13u ng=4
.control
set num_threads=1
save i(vicoil) i(lc) v(vg) v(vsk)
tran 10n 60u
meas tran ipk max i(lc) from=2u to=60u
let ipk9 = 0.999*ipk
meas tran tpk when i(lc)=ipk9 cross=1
let tpk10 = tpk + 10u
meas tran idip min i(lc) from=tpk to=tpk10
meas tran ifin avg i(lc) from=55u to=60u
let err = abs(i(lc) - ifin)
meas tran tlast when err=78e-6 cross=last
let ts=(tlast-2u)*1e6
let ipm=ipk*1e3
let idm=idip*1e3
echo "reversal: i_peak_ma = $&ipm  i_dip_ma = $&idm  t_settle_us = $&ts"
meas tran vs_edge_max max v(vsk) from=1.99u to=2.2u
meas tran vs_edge_min min v(vsk) from=1.99u to=2.2u
alter @vsgn[pwl] = [ 0 0 1 0 ]
alter @vbrs[pwl] = [ 0 0 2u 0 2.1u 0.14 1 0.14 ]
tran 10n 60u
meas tran ipk max i(lc) from=2u to=60u
let ipk9 = 0.999*ipk
meas tran tpk when i(lc)=ipk9 cross=1
let tpk10 = tpk + 10u
meas tran idip min i(lc) from=tpk to=tpk10
meas tran ifin avg i(lc) from=55u to=60u
let err = abs(i(lc) - ifin)
meas tran tlast when err=78e-6 cross=last
let ts=(tlast-2u)*1e6
let ipm=ipk*1e3
let idm=idip*1e3
echo "VBR step: i_peak_ma = $&ipm  i_dip_ma = $&idm  t_settle_us = $&ts"
alter @vbrs[pwl] = [ 0 {vbr} 1 {vbr} ]
alter idac dc = 120.6u
tran 20n 100u
meas tran ihm avg i(lc) from=40u to=100u
meas tran ihx max i(lc) from=40u to=100u
meas tran ihn min i(lc) from=40u to=100u
let hmean = ihm*1e3
let hpp = (ihx - ihn)*1e6
echo "hold at 1.2 x full scale: i_mean_ma = $&hmean  i_pp_ua = $&hpp"
.endc
.end
