r24 -- the current limiter holding the coil current
* Code 255, SIGN 0, with a bench source adding 20.1 uA (a fifth of the DAC's
* full scale) into VR, so that the regulation loop asks for about 24 mA
* while IBIAS, which sets the limiter's trip, stays at 10 uA. The trim word
* is found without it; the transient starts at full scale, the extra
* demand rises from 5 to 6 us, and the run ends at 260 us, so the limiter
* must take over and then hold. Over the last 200 us the coil winding's
* current gives
* r24_hold_mean_ma and r24_hold_ripple_ua (peak to peak). The means of the
* demand clamp's shunt gate (clamp_gate_v, above about 0.3 V while it
* shunts) and of VR - VRL (vr_minus_vrl_mv) show that the clamp holds the
* demand; LE's mean (le_mean_v) stays near 0 V while the surge path is idle.
* Bridge supply: the corner's.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/rig_code.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 0

* extra demand into VR, from its own 1.2 V source like IBIAS
Vdms vdm_s 0 1.2
Idem vdm_s xdut.xa.vr dc 0 pwl(0 0 5u 0 6u 20.1u)
Rdem vdm_s xdut.xa.vr 100meg

* LE under its schematic and extracted names; the missing one is held at 0 V
Eles le_s 0 xdut.xa.xcore.xota.le 0 1
Elee le_e 0 xdut.xa.xcore.xota_le 0 1
Rles xdut.xa.xcore.xota.le 0 1e12
Rlee xdut.xa.xcore.xota_le 0 1e12
* ("le" is an operator in ngspice's expressions: the sum is named lesum)
Ble lesum 0 v=v(le_s)+v(le_e)
* the clamp's shunt gate CZ and VRL, the same way
Ecgs cz_s 0 xdut.xa.xcore.xota.cz 0 1
Ecge cz_e 0 xdut.xa.xcore.xota_cz 0 1
Rcgs xdut.xa.xcore.xota.cz 0 1e12
Rcge xdut.xa.xcore.xota_cz 0 1e12
Bcg czsum 0 v=v(cz_s)+v(cz_e)
Evls vrl_s 0 xdut.xa.xcore.xota.vrl 0 1
Evle vrl_e 0 xdut.xa.xcore.xota_vrl 0 1
Rvls xdut.xa.xcore.xota.vrl 0 1e12
Rvle xdut.xa.xcore.xota_vrl 0 1e12
Bvl vrlsum 0 v=v(vrl_s)+v(vrl_e)

.options method=gear reltol=1e-4
.options abstol=1e-10
.include $ROOT/benches/trim_search.inc
.control
foreach k 0 1 2 3 4 5 6 7
  alter vc$k dc = $vd
end
save i(l.xcoil.lc) v(lesum) v(czsum) v(vrlsum) v(xdut.xa.vr) v(xdut.xa.vg)
tran 100n 260u 0 100n
set wr_singlescale
wrdata r24.txt i(l.xcoil.lc) v(lesum) v(czsum) v(xdut.xa.vg)
meas tran imean avg i(l.xcoil.lc) from=60u to=260u
meas tran imax max i(l.xcoil.lc) from=60u to=260u
meas tran imin min i(l.xcoil.lc) from=60u to=260u
meas tran lemean avg v(lesum) from=60u to=260u
meas tran vgmean avg v(xdut.xa.vg) from=60u to=260u
meas tran czmean avg v(czsum) from=60u to=260u
meas tran vrmean avg v(xdut.xa.vr) from=60u to=260u
meas tran vrlmean avg v(vrlsum) from=60u to=260u
let dvr_mv = (vrmean - vrlmean)*1e3
let mean_ma = imean*1e3
let pp_ua = (imax - imin)*1e6
echo "r24_hold_mean_ma = $&mean_ma"
echo "r24_hold_ripple_ua = $&pp_ua"
echo "le_mean_v = $&lemean"
echo "clamp_gate_v = $&czmean"
echo "vr_minus_vrl_mv = $&dvr_mv"
echo "vg_mean_v = $&vgmean"
echo "trim_word = $trim_word"
.endc
.end
