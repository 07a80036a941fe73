model core -- static block runs of the core for the real-number model
* khc_bias, khc_dac, khc_core and khc_hbridge wired as in khc_analog, with
* the CODE, RUN and SIGN lines driven directly, an ammeter Vam in the VR
* line and the VS line broken at the OTA's input by Vinj (0 V, AC 1) as in
* the loop bench. The environment is rig.inc's; the trim word is 0 unless a
* step sets it. Operating points only: codes 16 and 64 (N, R4, the residual
* and the switches), the trim law at code 64 and the limiter's trip. Each
* figure is echoed as "blk_NAME = value" for benches/model/model.py.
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

* extra demand into VR, for the limiter's trip only
Iover vdd vr_a dc 0

* H-bridge, in run
Vrun  d_run 0 {vdd}
Rrun  d_run l_run 1k
Vsg   d_sign 0 0
Xhb   vbr_i coila_i coilb_i foot_h l_run sign vdd vss khc_hbridge
Rvbr  vbr vbr_i 5m
Rca   coila coila_i 5m
Rcb   coilb coilb_i 5m
Rft   foot_h foot_c 5m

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

* ---- N, R4 and the residual: codes 16 and 64 ----
alter vc4 dc = $vd
destroy all
op
let x = i(vicoil)
echo "blk_c16_i = $&x"
let x = i(vam)
echo "blk_c16_ivr = $&x"
let x = v(vsd) - v(sstar)
echo "blk_c16_vs = $&x"
alter vc4 dc = 0
alter vc6 dc = $vd
destroy all
op
let x = i(vicoil)
echo "blk_c64_i = $&x"
let x = i(vam)
echo "blk_c64_ivr = $&x"
let x = v(vsd) - v(sstar)
echo "blk_c64_vs = $&x"
let x = v(vbr_i) - v(coila_i)
echo "blk_c64_vha = $&x"
let x = v(coilb_i) - v(foot_h)
echo "blk_c64_vlb = $&x"

* ---- trim law at code 64: T6 = 1 and one magnitude bit, then the half cell ----
alter vt6 dc = $vd
foreach k 0 1 2 3 4 5
  alter vt$k dc = $vd
  destroy all
  op
  let x = i(vicoil)
  echo "blk_trim_i$k = $&x"
  alter vt$k dc = 0
end
alter vt0 dc = $vd
alter vhalf dc = $vd
destroy all
op
let x = i(vicoil)
echo "blk_trimh_i = $&x"
alter vt0 dc = 0
alter vhalf dc = 0
alter vt6 dc = 0
alter vc6 dc = 0

* ---- limiter: code 255 and up to 30 uA more into VR, VBR 0.2 V ----
* A DC sweep of the extra demand follows the regulated branch into the
* limiter; a lone operating point at the end found another solution at
* ff_cold (5 mA, VG low).
alter @vbr[pwl] = [ 0 0.2 1 0.2 ]
foreach k 0 1 2 3 4 5 6 7
  alter vc$k dc = $vd
end
destroy all
dc iover 0 30u 2u
let x = i(vicoil)[length(i(vicoil)) - 1]
echo "blk_lim_i = $&x"
echo "blk_done = 1"
.endc
.end
