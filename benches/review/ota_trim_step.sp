ota_trim_step -- khc_ota's trim step in the regulator
* Operating points at code 64 with the trim words T6 = 1, M = 16 and
* T6 = 1, M = 48 (HALF low), the corner's bridge supply. The step is the
* change of V(VS) - V(VR) at the OTA's own pins over the 32 LSB between the
* two words, in uV per LSB (positive as the trim law is: a positive
* correction lowers VG). Prints ota_trim_step_uv and the two errors.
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

* read the supply level for the digital sources off VDD's source
let vddx = @vdd[pwl]
let vddv = vddx[1]
set vd = $&vddv

* set code 64 and the word T6 = 1, M = 16
alter vc6 dc = $vd
alter vt6 dc = $vd
alter vt4 dc = $vd
destroy all
op
let e16 = v(xdut.vsk) - v(xdut.xa.vr)
set s_e16 = $&e16
let e16u = e16*1e6
echo "ota_trim_err16_uv = $&e16u"

* add 32 LSB: M = 48
alter vt5 dc = $vd
destroy all
op
let e48 = v(xdut.vsk) - v(xdut.xa.vr)
let e48u = e48*1e6
echo "ota_trim_err48_uv = $&e48u"

* report the step per LSB
let step = ($s_e16 - e48)/32*1e6
echo "ota_trim_step_uv = $&step"
.endc
.end
