* khc_hbridge unit test: on-resistances, make-before-break at every transition,
* VDD charge and static current, node extremes (reversals, RUN falling at full
* current = review R7 case 1, freewheel exit). Run from the repository root.
* Loads as in the bench conventions: VBR 120 mV through 10 mohm with 1 uF and a bond
* wire; coil 1 ohm + 10 uH with 20 pF across it, each pin through 25 mohm + 1 nH;
* pass + sense replaced by a resistor sized for about 20 mA; RUN and SIGN from
* 1 ns sources through kit buffers; VDD through 1 ohm with 100 nF.
* Sequence: RUN=1 SIGN=0 from the operating point; SIGN 0->1 at 1 us and
* 1->0 at 20 us; RUN 1->0 at 40 us (freewheel), 0->1 at 60 us.
* For other corners edit the model section, .temp, vdd and vbr.
.param vdd=1.2 vbr=0.12 rfoot={vbr/0.02-1.45}
.temp 27
.include design/khc_hbridge.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.options method=gear reltol=1e-4
Vdd vdds 0 {vdd}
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
Vrun runs 0 pwl(0 {vdd} 40u {vdd} 40.001u 0 60u 0 60.001u {vdd})
Vsgn sgns 0 pwl(0 0 1u 0 1.001u {vdd} 20u {vdd} 20.001u 0)
Xbr run runs vdd 0 sg13g2_buf_1
Xbs sign sgns vdd 0 sg13g2_buf_1
* 0 V probe: the block's own VDD current
Vib vdd vddb 0
X1 vbr coila coilb foot run sign vddb 0 khc_hbridge
.control
set num_threads=1
save v(coila) v(coilb) v(foot) v(run) v(sign) v(vbr) v(vdd) v(x1.gha) v(x1.ghb) v(x1.gla) v(x1.glb) i(Lc) i(Vib)
tran 0.2n 80u 0 2n
let vh = v(vdd)[0]/2
* on-resistances from the settled states (SIGN=0 at 0.9 us, SIGN=1 at 19.9 us)
meas tran i0 find i(Lc) at=0.9u
meas tran a0 find v(coila) at=0.9u
meas tran b0 find v(coilb) at=0.9u
meas tran f0 find v(foot) at=0.9u
meas tran r0 find v(vbr) at=0.9u
meas tran i1 find i(Lc) at=19.9u
meas tran a1 find v(coila) at=19.9u
meas tran b1 find v(coilb) at=19.9u
meas tran f1 find v(foot) at=19.9u
meas tran r1 find v(vbr) at=19.9u
let ron_ha = (r0-a0)/i0
let ron_lb = (b0-f0)/i0
let ron_hb = (r1-b1)/(-i1)
let ron_la = (a1-f1)/(-i1)
let i0ma = 1000*i0
echo "coil_ma_sign0 = $&i0ma"
echo "ron_ha_ohm = $&ron_ha"
echo "ron_lb_ohm = $&ron_lb"
echo "ron_hb_ohm = $&ron_hb"
echo "ron_la_ohm = $&ron_la"
* SIGN 0->1: LA and HB close first, then HA and LB open (delays from SIGN at VDD/2)
meas tran d1_la_on  trig v(sign) val=$&vh rise=1 targ v(x1.gla) val=$&vh rise=1
meas tran d1_hb_on  trig v(sign) val=$&vh rise=1 targ v(x1.ghb) val=$&vh rise=1
meas tran d1_ha_off trig v(sign) val=$&vh rise=1 targ v(x1.gha) val=$&vh fall=1
meas tran d1_lb_off trig v(sign) val=$&vh rise=1 targ v(x1.glb) val=$&vh fall=1
let ov1_a = 1e9*(d1_ha_off - d1_la_on)
let ov1_b = 1e9*(d1_lb_off - d1_hb_on)
echo "overlap_sign_up_leg_a_ns = $&ov1_a"
echo "overlap_sign_up_leg_b_ns = $&ov1_b"
* SIGN 1->0
meas tran d2_ha_on  trig v(sign) val=$&vh fall=1 targ v(x1.gha) val=$&vh rise=1
meas tran d2_lb_on  trig v(sign) val=$&vh fall=1 targ v(x1.glb) val=$&vh rise=1
meas tran d2_la_off trig v(sign) val=$&vh fall=1 targ v(x1.gla) val=$&vh fall=1
meas tran d2_hb_off trig v(sign) val=$&vh fall=1 targ v(x1.ghb) val=$&vh fall=1
let ov2_a = 1e9*(d2_la_off - d2_ha_on)
let ov2_b = 1e9*(d2_hb_off - d2_lb_on)
echo "overlap_sign_down_leg_a_ns = $&ov2_a"
echo "overlap_sign_down_leg_b_ns = $&ov2_b"
* RUN 1->0 (freewheel entry, review R7 case 1): HB closes, then LB opens
meas tran d3_hb_on  trig v(run) val=$&vh fall=1 targ v(x1.ghb) val=$&vh rise=2
meas tran d3_lb_off trig v(run) val=$&vh fall=1 targ v(x1.glb) val=$&vh fall=2
let ov3 = 1e9*(d3_lb_off - d3_hb_on)
echo "overlap_run_down_ns = $&ov3"
* RUN 0->1 (freewheel exit): LB closes, then HB opens
meas tran d4_lb_on  trig v(run) val=$&vh rise=1 targ v(x1.glb) val=$&vh rise=2
meas tran d4_hb_off trig v(run) val=$&vh rise=1 targ v(x1.ghb) val=$&vh fall=2
let ov4 = 1e9*(d4_hb_off - d4_lb_on)
echo "overlap_run_up_ns = $&ov4"
* block VDD (probe Vib, positive = drawn): static current, charge per transition (200 ns)
meas tran idd_static avg i(Vib) from=10u to=19u
meas tran q_sign_up integ i(Vib) from=1u to=1.2u
meas tran q_sign_down integ i(Vib) from=20u to=20.2u
meas tran q_run_down integ i(Vib) from=40u to=40.2u
meas tran q_run_up integ i(Vib) from=60u to=60.2u
* node extremes over the whole run, and freewheel decay
meas tran coila_max max v(coila)
meas tran coila_min min v(coila)
meas tran coilb_max max v(coilb)
meas tran coilb_min min v(coilb)
meas tran foot_max max v(foot)
meas tran foot_min min v(foot)
meas tran coil_at_60us find i(Lc) at=59.9u
meas tran coil_at_80us find i(Lc) at=79.9u
.endc
.end
