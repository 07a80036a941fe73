model lsbstep -- one-LSB steps of the regulator at low codes (transient)
* The whole regulator at code 0 after the trim search, then code 1 at
* 50 us and code 2 at 1.55 ms, each through 1 kohm with a 1 ns edge; the
* coil winding's current to 2.55 ms, at steps of at most 1 us, is written
* to lsb_step_transistors.txt (time, current).
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/dut.inc
Vc0 d_c0 0 pwl(0 0 50u 0 50.001u {vdd} 1.55m {vdd} 1.55001m 0)
Vc1 d_c1 0 pwl(0 0 1.55m 0 1.55001m {vdd})
Vc2 d_c2 0 0
Vc3 d_c3 0 0
Vc4 d_c4 0 0
Vc5 d_c5 0 0
Vc6 d_c6 0 0
Vc7 d_c7 0 0
Vsg d_sign 0 0
.options method=gear reltol=1e-4
.options abstol=1e-10 chgtol=1e-15
.include $ROOT/benches/trim_search.inc
.control
echo "wr_trim_word = $trim_word"
save i(l.xcoil.lc)
tran 1u 2.55m 0 1u
set wr_singlescale
wrdata lsb_step_transistors.txt i(l.xcoil.lc)
echo "wr_done = 1"
.endc
.end
