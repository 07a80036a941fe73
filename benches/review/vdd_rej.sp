vddrej -- VDD rejection of the coil current at code 255
* The trim word is found first at the corner's VDD; then code 255 at VDD =
* 1.08 V and 1.32 V (the CODE and trim lines follow VDD, as a logic supply
* shared with the IP would). Prints the coil current at each end and
* vddrej_ua_per_v = (I(1.32 V) - I(1.08 V)) / 0.24 V. Bridge supply: the
* corner's.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/rig_code.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 0
.options method=gear reltol=1e-4
.options abstol=1e-10 chgtol=1e-15
.include $ROOT/benches/trim_search.inc
.control
foreach k 0 1 2 3 4 5 6 7
  alter vc$k dc = $vd
end

* code 255 at the low supply; the high trim lines move with it
alter @vdd[pwl] = [ 0 1.08 1 1.08 ]
foreach k 0 1 2 3 4 5 6 7
  alter vc$k dc = 1.08
end
foreach k 6 5 4 3 2 1 0
  let lv = @vt$k[dc]
  if lv > 0
    alter vt$k dc = 1.08
  end
end
destroy all
op
let ilo = i(vicoil)
set s_ilo = $&ilo
let vglo = v(xdut.xa.vg)
echo "vg_1v08_v = $&vglo"

* the same at the high supply
alter @vdd[pwl] = [ 0 1.32 1 1.32 ]
foreach k 0 1 2 3 4 5 6 7
  alter vc$k dc = 1.32
end
foreach k 6 5 4 3 2 1 0
  let lv = @vt$k[dc]
  if lv > 0
    alter vt$k dc = 1.32
  end
end
destroy all
op
let ihi = i(vicoil)
let vghi = v(xdut.xa.vg)
echo "vg_1v32_v = $&vghi"
let ilo_ma = $s_ilo*1e3
let ihi_ma = ihi*1e3
let rej = (ihi - $s_ilo)/0.24*1e6
echo "i_1v08_ma = $&ilo_ma"
echo "i_1v32_ma = $&ihi_ma"
echo "vddrej_ua_per_v = $&rej"
echo "trim_word = $trim_word"
.endc
.end
