khc_ota unit test: the coil-current limiter idle (review R8), tt
* Run from the repository root (with the kit's .spiceinit there):
*   PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_ota_ilim_op.sp
* Same rig as khc_ota_ilim.sp (khc_ota + khc_sense + khc_hbridge, ideal DAC
* and IB), SIGN = 0, operating points at code 255 and code 1 for VBR = 100
* and 140 mV. Prints the coil current, the limiter's reference against the
* replica drain (VRL/VR) and the limiter's internal nodes LZ (near VDD while
* idle) and LE (0 V while idle).
* For other corners edit the model section, .temp and vdd.
.param vdd=1.2 vbr=0.12 idac=100.5u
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
Vbrs vbrs 0 {vbr}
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
Vsgn sgns 0 0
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
Idac vdd vr {idac}
Ib ib vss 10u
Rib ib vss 100meg
Vz z 0 0
XO vr vsk vg ib z z z z z z z z z z kgnd vg0 vdd vss khc_ota
* VG0 as khc_bias makes it: an 18/0.13 um NMOS diode at one DAC unit
Ig0 vdd vg0 394n
XG0 vg0 vg0 vss vss sg13_lv_nmos w=18u l=0.13u ng=4
.control
set num_threads=1
foreach vb 0.10 0.14
alterparam vbr=$vb
alterparam idac=100.5u
reset
op
let icoil_code255_ma = i(vicoil)*1e3
let vrl_over_vr = v(xo.vrl)/v(vr)
let lz_v = v(xo.lz)
let le_v = v(xo.le)
echo "VBR = $vb V"
print icoil_code255_ma vrl_over_vr lz_v le_v
alterparam idac=394n
reset
op
let icoil_code1_ua = i(vicoil)*1e6
print icoil_code1_ua
end
.endc
.end
