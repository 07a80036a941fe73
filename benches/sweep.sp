sweep -- coil current at every code, one DC sweep after trim (SIGN = 0)
* Rows: code_sweep_dnl (worst |DNL| over the steps from code 1 to 255,
* <= 0.5 LSB), gain_typical (|I(255)/(255 x 78.43 uA) - 1| <= 2 %).
* After the trim search on the same sample, one DC sweep of an index from
* 255 down to 0 in quarter steps visits every code once in a Gray order
* that starts at code 255 (code = (idx xor idx/2) xor 127): between two
* whole indices exactly one CODE pin moves, to 15, 85, 95 and 100 % of its
* swing, so that no point rests near a gate's threshold and each starts
* from the one before. A step that turns a DAC bit on still fails Newton
* (its iterates put NaN on a DAC cell's node) and ngspice falls back on
* gmin stepping from zero; steps of several bits at once through mid-rail
* took 35-60 minutes a corner. The first point, solved from scratch, is
* code 255: at code 128 it failed at ff_cold. benches/meas/post.py keeps
* the whole indices.
* Bridge supply: the corner's.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 0

* index and the Gray-coded bits on the CODE pins (through rig.inc's 1 kohm)
Vidx idx 0 255
Ridx idx 0 1meg
.func bit(c, w) {floor(c/w) - 2*floor(c/(2*w))}
.func gray(c, w) {abs(bit(c, w) - bit(c, 2*w))}
.func ease(x) {0.6*x + 2.2*max(x - 0.25, 0) - 2.4*max(x - 0.5, 0) - 0.2*max(x - 0.75, 0)}
.func lvl(c, w) {gray(floor(c), w) + ease(c - floor(c))*(gray(floor(c) + 1, w) - gray(floor(c), w))}
Bb0 d_c0 0 V = {vdd}*(1 - lvl(v(idx), 1))
Bb1 d_c1 0 V = {vdd}*(1 - lvl(v(idx), 2))
Bb2 d_c2 0 V = {vdd}*(1 - lvl(v(idx), 4))
Bb3 d_c3 0 V = {vdd}*(1 - lvl(v(idx), 8))
Bb4 d_c4 0 V = {vdd}*(1 - lvl(v(idx), 16))
Bb5 d_c5 0 V = {vdd}*(1 - lvl(v(idx), 32))
Bb6 d_c6 0 V = {vdd}*(1 - lvl(v(idx), 64))
Bb7 d_c7 0 V = {vdd}*lvl(v(idx), 128)
* the code on the pins, whole at whole indices
Bcode code 0 V = 127 - lvl(v(idx), 1) - 2*lvl(v(idx), 2) - 4*lvl(v(idx), 4) - 8*lvl(v(idx), 8)
+ - 16*lvl(v(idx), 16) - 32*lvl(v(idx), 32) - 64*lvl(v(idx), 64) + 128*lvl(v(idx), 128)

.options method=gear reltol=1e-4
.include $ROOT/benches/trim_search.inc
.control
destroy all
dc vidx 255 0 -0.25
set wr_singlescale
wrdata sweep.txt v(code) i(vicoil) v(xdut.xa.vg)
.endc
.end
