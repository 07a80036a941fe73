fullscale -- coil current at code +255 and -255, bridge supply at 100 mV
* Row: fullscale_pos, fullscale_neg (>= 19.5 mA). The bridge supply is held
* at 100 mV whatever the corner's vbr; the trim word is found first on the
* same sample (trim_search.inc). Prints fs_pos_ma, fs_neg_ma, the gate
* voltage at each (vg_pos_v, vg_neg_v: a loop at its rail cannot pass
* unseen), vg_headroom_v = VDD - 0.2 V - the higher of the two (the
* review's R5 run), the trim word, and the current limiter's LE at each
* sign (le_pos_v, le_neg_v: near 0 V while the OTA holds the current, so a
* part held by the limiter shows).
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/rig_code.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 0
.options method=gear reltol=1e-4
* 100 pA and 1 fC of tolerance: with the drawn core's extraction, runs at
* ss_cold and ff_cold stopped where the clamp diodes' 150 um squares turn
* on (timestep too small, or every fallback of an operating point failed)
.options abstol=1e-10 chgtol=1e-15
* LE under its schematic and extracted names; the missing one is held at 0 V
* ("le" is an operator in ngspice's expressions: the sum is named lesum)
Eles le_s 0 xdut.xa.xcore.xota.le 0 1
Elee le_e 0 xdut.xa.xcore.xota_le 0 1
Rles xdut.xa.xcore.xota.le 0 1e12
Rlee xdut.xa.xcore.xota_le 0 1e12
Ble lesum 0 v=v(le_s)+v(le_e)
.include $ROOT/benches/trim_search.inc
.control
alter @vbr[pwl] = [ 0 0.1 1 0.1 ]
foreach k 0 1 2 3 4 5 6 7
  alter vc$k dc = $vd
end
alter vsg dc = 0
destroy all
op
let ipos = i(vicoil)*1e3
let vgp = v(xdut.xa.vg)
set s_vgp = $&vgp
echo "fs_pos_ma = $&ipos"
echo "vg_pos_v = $&vgp"
let lep = v(lesum)
echo "le_pos_v = $&lep"
alter vsg dc = $vd
destroy all
op
let ineg = -i(vicoil)*1e3
let vgn = v(xdut.xa.vg)
echo "fs_neg_ma = $&ineg"
echo "vg_neg_v = $&vgn"
let len = v(lesum)
echo "le_neg_v = $&len"
let vgw = vgn
if $s_vgp > vgn
  let vgw = $s_vgp
end
let hr = $vd - 0.2 - vgw
echo "vg_headroom_v = $&hr"
echo "trim_word = $trim_word"
.endc
.end
