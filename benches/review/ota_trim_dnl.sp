ota_trim_dnl -- khc_ota's trim step at its major carry, in the regulator
* Operating points at code 64 with T6 = 1 (HALF low) and the magnitude at
* 0, 31, 32 and 63. The trim LSB is the mean step (e0 - e63)/63 of the
* error e = V(VS) - V(VR) at the OTA's pins; the step error at the carry
* from 31 to 32 is (e31 - e32)/LSB - 1, printed as its magnitude
* (ota_trim_dnl_lsb): one step there much wider than an LSB leaves the
* search a residual of more than half an LSB.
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

* code 64, T6 = 1; words 31 and 32 (the major carry), 0 and 63
alter vc6 dc = $vd
alter vt6 dc = $vd
alter vt4 dc = $vd
alter vt3 dc = $vd
alter vt2 dc = $vd
alter vt1 dc = $vd
alter vt0 dc = $vd
destroy all
op
let e31 = v(xdut.vsk) - v(xdut.xa.vr)
set s_e31 = $&e31
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vt5 dc = $vd
destroy all
op
let e32 = v(xdut.vsk) - v(xdut.xa.vr)
set s_e32 = $&e32
alter vt4 dc = $vd
alter vt3 dc = $vd
alter vt2 dc = $vd
alter vt1 dc = $vd
alter vt0 dc = $vd
destroy all
op
let e63 = v(xdut.vsk) - v(xdut.xa.vr)
set s_e63 = $&e63
alter vt5 dc = 0
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
destroy all
op
let e0 = v(xdut.vsk) - v(xdut.xa.vr)
let lsb = (e0 - $s_e63)/63
let dnl = (($s_e31 - $s_e32)/lsb) - 1
let lsbu = lsb*1e6
let dnla = abs(dnl)
echo "ota_trim_lsb_uv = $&lsbu"
echo "ota_trim_dnl32_lsb = $&dnl"
echo "ota_trim_dnl_lsb = $&dnla"
.endc
.end
