* khc_hbridge unit test for design-review R7: at full current (about 20 mA),
* case runfall: RUN falls (freewheel entry, the pass stand-in stays on);
* case vddloss: VDD ramps to 0 in 100 ns (source), the bridge keeps VBR.
* Prints the extremes of COILA, COILB, FOOT (limit -0.7 ... +1.5 V).
* Loads as in khc_hbridge_tr.sp. Run from the repository root; for other
* corners edit the model section, .temp, vdd and vbr.
.param vdd=1.2 vbr=0.12 rfoot={vbr/0.02-1.45} vddloss=0
.temp 27
.include design/khc_hbridge.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.options method=gear reltol=1e-4
Vdd vdds 0 pwl(0 {vdd} 1u {vdd} 1.1u {vdd*(1-vddloss)})
Rdd vdds vdd 1
Cdd vdd 0 100n
Vbr vbrs 0 {vbr}
Rbr vbrs vbrx 10m
Cbr vbrx 0 1u
Rbw vbrx vb1 25m
Lbw vb1 vbr 1n
Rwa coila wa1 25m
Lwa wa1 ca 1n
Rwb coilb wb1 25m
Lwb wb1 cb 1n
Rc ca cm 1
Lc cm cb 10u
Cc ca cb 20p
Rf foot 0 {rfoot}
Vrun runs 0 pwl(0 {vdd} 1u {vdd} 1.001u {vdd*vddloss})
Vsgn sgns 0 0
Xbr run runs vdd 0 sg13g2_buf_1
Xbs sign sgns vdd 0 sg13g2_buf_1
X1 vbr coila coilb foot run sign vdd 0 khc_hbridge
.control
set num_threads=1
save v(coila) v(coilb) v(foot) i(Lc)
* case runfall
tran 0.5n 15u 0 5n
meas tran runfall_coil_a_before find i(Lc) at=0.9u
meas tran runfall_coila_min min v(coila)
meas tran runfall_coila_max max v(coila)
meas tran runfall_coilb_min min v(coilb)
meas tran runfall_coilb_max max v(coilb)
meas tran runfall_foot_min min v(foot)
meas tran runfall_foot_max max v(foot)
* case vddloss
alterparam vddloss=1
reset
tran 0.5n 15u 0 5n
meas tran vddloss_coil_a_before find i(Lc) at=0.9u
meas tran vddloss_coila_min min v(coila)
meas tran vddloss_coila_max max v(coila)
meas tran vddloss_coilb_min min v(coilb)
meas tran vddloss_coilb_max max v(coilb)
meas tran vddloss_foot_min min v(foot)
meas tran vddloss_foot_max max v(foot)
.endc
.end
