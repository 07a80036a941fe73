model loop -- small-signal block runs of the core for the real-number model
* The circuit of core.sp (benches/model/core.sp), trim word 0. Operating
* points at codes 1 and 4 give the pass device's weak-inversion slope and
* VG0; the loop gain at codes 1, 4 and 255 is read as the loop bench reads
* it; .noise gives the coil current's spectrum at code 255 (nz_lo to nz_hi,
* nz_ppd points a decade). Figures are echoed as "blk_NAME = value".
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/rig_code.inc

* bias, DAC and core
Xbias ibias ib_dac ib_ota vg0 bias_ok vdd vss khc_bias
Xdac  vr_d kgnd_c ib_dac code0 code1 code2 code3 code4 code5 code6 code7 vdd vss khc_dac
Vam   vr_d vr_a 0
Rvr   vr_a vr 5
Cvr   vr vss 0.1p
Xcore foot_c vg vsd vr sstar inn ib_ota l_cal l_bal l_half
+ l_t6 l_t5 l_t4 l_t3 l_t2 l_t1 l_t0 vg0 vdd vss khc_core
Rvs   vsd vsk 10
Cvs   vsk vss 0.2p
Vinj  inn vsk dc 0 ac 1
Rkgd  sstar kgnd_c 50m
Rss   sstar vss 5m

* H-bridge, in run
Vrun  d_run 0 {vdd}
Rrun  d_run l_run 1k
Vsg   d_sign 0 0
Xhb   vbr_i coila_i coilb_i foot_h l_run sign vdd vss khc_hbridge
Rvbr  vbr vbr_i 5m
Rca   coila coila_i 5m
Rcb   coilb coilb_i 5m
Rft   foot_h foot_c 5m

* coil current as a voltage, for .noise; the input source only names it
Hcoil nout 0 Vicoil 1
Vnref nref 0 dc 0 ac 1
Rnref nref 0 1k

.param nz_ppd=20 nz_lo=1 nz_hi=30k
.csparam nz_ppd={nz_ppd} nz_lo={nz_lo} nz_hi={nz_hi}
.options method=gear reltol=1e-4
.options abstol=1e-10 chgtol=1e-15
.control
set num_threads=1
set wr_singlescale
option gshunt=1e-12
destroy all
op
let x = v(vdd_s)
set vd = $&x

* ---- pass device and loop gain at codes 1 and 4 ----
alter vc0 dc = $vd
destroy all
op
let x = i(vicoil)
echo "blk_c1_i = $&x"
let x = v(vg)
echo "blk_c1_vg = $&x"
let x = v(vg0)
echo "blk_vg0 = $&x"
ac dec 20 1 10meg
let lg = -(v(vr) - v(vsk))/(v(vr) - v(inn))
wrdata loop_c1.txt lg
alter vc0 dc = 0
alter vc2 dc = $vd
destroy all
op
let x = i(vicoil)
echo "blk_c4_i = $&x"
let x = v(vg)
echo "blk_c4_vg = $&x"
ac dec 20 1 10meg
let lg = -(v(vr) - v(vsk))/(v(vr) - v(inn))
wrdata loop_c4.txt lg

* ---- loop gain and coil-current noise at code 255 ----
foreach k 0 1 3 4 5 6 7
  alter vc$k dc = $vd
end
ac dec 20 1 10meg
let lg = -(v(vr) - v(vsk))/(v(vr) - v(inn))
wrdata loop_c255.txt lg
noise v(nout) vnref dec $&nz_ppd $&nz_lo $&nz_hi
setplot previous
wrdata noise_c255.txt onoise_spectrum
setplot next
let x = onoise_total
echo "blk_noise_rms = $&x"
echo "blk_done = 1"
.endc
.end
