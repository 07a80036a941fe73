settle -- reversal from code -255 to +255 into the coil model
* Row: settling (within 78 uA of the final current in 80 us). The trim word
* is found first on the same sample; the transient starts settled at
* SIGN = 1, code 255; SIGN falls at 10 us with a 1 ns edge through 1 kohm.
* benches/meas/post.py: t_settle_us is the time from the edge until the coil
* current last leaves the band final +- 78 uA; the final value is the mean
* of the last 10 us of a 130 us run, and the run fails unless that window
* spans at most 20 uA (a run that has not settled cannot pass); i_peak_ma
* is the largest |I| after the edge (the review's R8 run). The current is
* the coil winding's, the current of the coil model's inductor: at each
* bridge edge the 20 pF across the coil takes a spike of a few ns from its
* pins (up to 25.2 mA at the pins at tt, where the winding carries 22.9 mA),
* which makes no field and is not the coil current that the rows judge.
* Bridge supply: the corner's.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/rig_code.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
.options method=gear reltol=1e-4
* 100 pA of current tolerance: with the drawn core's extraction the runs at
* ss_cold, ff_cold and ff_hot stopped with "timestep too small" at a clamp
* diode's 150 um square in the reversal; with chgtol=1e-15 as well (loop,
* fullscale) the run at ss_hot stopped instead
.options abstol=1e-10
.include $ROOT/benches/trim_search.inc
.control
foreach k 0 1 2 3 4 5 6 7
  alter vc$k dc = $vd
end
save i(vicoil) i(l.xcoil.lc) v(xdut.xa.vg)
* steps of at most 10 ns: with the limiter's faster pull-down the runs at
* ss_hot and ff_cold (extracted) and at tt (schematic core) stopped at a
* clamp diode at the bridge edge or where the limiter acts; 20 ns still
* stopped at ff_cold, and trtol=1 mended tt but stopped ff_cold. The run
* ends 120 us after the edge (190 us before), 1.5 times the 80 us limit,
* which takes back part of the smaller steps' cost
tran 50n 130u 0 10n
set wr_singlescale
wrdata settle.txt i(l.xcoil.lc)
.endc
.end
