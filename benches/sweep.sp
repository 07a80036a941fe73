sweep -- coil current at every code, one DC sweep after trim (SIGN = 0)
* Rows: code_sweep_dnl (worst |DNL| over the steps from code 1 to 255,
* <= 0.5 LSB), gain_typical (|I(255)/(255 x 78.43 uA) - 1| <= 2 %).
* After the trim search on the same sample, one DC sweep of the code from
* 255 down to 0 in half codes, so that every point starts from the one
* before: operating points solved cold at low codes fail to converge, and
* 256 of them took 50-110 minutes a corner. benches/meas/post.py reads the
* whole codes only; code 0, the last point, is printed as such (i_code0_ua).
* Bridge supply: the corner's.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 0

* Vcode's voltage is the code. Each Bk puts bit k on its CODE pin (through
* rig.inc's 1 kohm) at the VDD level for whole codes and moves linearly
* between the levels of two neighbouring codes in between.
Vcode code_v 0 255
Rcode code_v 0 1meg
.func bit(c, w) {floor(c/w) - 2*floor(c/(2*w))}
.func lvl(c, w) {bit(floor(c), w) + (c - floor(c))*(bit(floor(c) + 1, w) - bit(floor(c), w))}
Bb0 d_c0 0 V = {vdd}*lvl(v(code_v), 1)
Bb1 d_c1 0 V = {vdd}*lvl(v(code_v), 2)
Bb2 d_c2 0 V = {vdd}*lvl(v(code_v), 4)
Bb3 d_c3 0 V = {vdd}*lvl(v(code_v), 8)
Bb4 d_c4 0 V = {vdd}*lvl(v(code_v), 16)
Bb5 d_c5 0 V = {vdd}*lvl(v(code_v), 32)
Bb6 d_c6 0 V = {vdd}*lvl(v(code_v), 64)
Bb7 d_c7 0 V = {vdd}*lvl(v(code_v), 128)

.options method=gear reltol=1e-4
.include $ROOT/benches/trim_search.inc
.control
destroy all
dc vcode 255 0 -0.5
set wr_singlescale
wrdata sweep.txt i(vicoil) v(xdut.xa.vg)
.endc
.end
