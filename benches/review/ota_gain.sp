ota_gain -- khc_ota's low-frequency gain in the regulator
* Operating points at code 64 and code 255, trim word 0, the corner's
* bridge supply. The gain is the change of VG over the change of the
* error V(VR) - V(VS) at the OTA's own pins between the two points (VG
* about 0.35 and 0.52 V at ff_hot). Prints ota_gain_db and each point's
* VG and error.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/rig_code.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 0
.options method=gear reltol=1e-4
.control
set num_threads=1
* 1 pS from every node to ground, as in trim_search.inc: an operating
* point of this deck failed with NaN node voltages at ss_hot in one seed
option gshunt=1e-12

* read the supply level for the code sources off VDD's source
let vddx = @vdd[pwl]
let vddv = vddx[1]
set vd = $&vddv

* set code 64
alter vc6 dc = $vd
destroy all
op
let vg64 = v(xdut.xa.vg)
let e64 = v(xdut.xa.vr) - v(xdut.vsk)
set s_vg64 = $&vg64
set s_e64 = $&e64
echo "ota_gain_vg64_v = $&vg64"
let e64u = e64*1e6
echo "ota_gain_err64_uv = $&e64u"

* set code 255
foreach k 0 1 2 3 4 5 6 7
  alter vc$k dc = $vd
end
destroy all
op
let vg255 = v(xdut.xa.vg)
let e255 = v(xdut.xa.vr) - v(xdut.vsk)
echo "ota_gain_vg255_v = $&vg255"

* report the gain between the two points
let dvg = vg255 - $s_vg64
let de = e255 - $s_e64
let gdb = 20*log10(abs(dvg/de))
let e255u = e255*1e6
echo "ota_gain_err255_uv = $&e255u"
echo "ota_gain_db = $&gdb"
.endc
.end
