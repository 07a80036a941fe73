linereg -- change of the code-255 coil current, bridge supply 100 -> 140 mV
* Row: line_regulation (< 39 uA). Trim word found first on the same sample.
* Prints di_ua = |I(140 mV) - I(100 mV)| and the gate voltage at each end.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/rig_code.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 0
.options method=gear reltol=1e-4
.include $ROOT/benches/trim_search.inc
.control
foreach k 0 1 2 3 4 5 6 7
  alter vc$k dc = $vd
end
alter @vbr[pwl] = [ 0 0.1 1 0.1 ]
destroy all
op
let i100 = i(vicoil)
set s_i100 = $&i100
let vg100 = v(xdut.xa.vg)
echo "vg_100mv_v = $&vg100"
alter @vbr[pwl] = [ 0 0.14 1 0.14 ]
destroy all
op
let i140 = i(vicoil)
let vg140 = v(xdut.xa.vg)
echo "vg_140mv_v = $&vg140"
let di = abs(i140 - $s_i100)*1e6
let i100m = $s_i100*1e3
echo "i100_ma = $&i100m"
echo "di_ua = $&di"
.endc
.end
