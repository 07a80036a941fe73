settle -- reversal from code -255 to +255 into the coil model
* Row: settling (within 78 uA of the final current in 80 us). The trim word
* is found first on the same sample; the transient starts settled at
* SIGN = 1, code 255; SIGN falls at 10 us with a 1 ns edge through 1 kohm.
* t_settle_us is the time from the edge until the coil current last leaves
* the band final +- 78 uA; the final value is the mean of the last 10 us of
* a 200 us run, and the run fails unless that window itself lies within
* +-10 uA of its mean (a run that has not settled cannot pass).
* Bridge supply: the corner's.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
.options method=gear reltol=1e-4
.include $ROOT/benches/trim_search.inc
.control
foreach k 0 1 2 3 4 5 6 7
  alter vc$k dc = $vd
end
save i(vicoil) v(xdut.xa.vg)
tran 50n 200u
meas tran ifin avg i(vicoil) from=190u to=200u
meas tran ifmax max i(vicoil) from=190u to=200u
meas tran ifmin min i(vicoil) from=190u to=200u
meas tran ipk max i(vicoil) from=10u to=200u
meas tran istart avg i(vicoil) from=5u to=10u
let spread = (ifmax - ifmin)*1e6
echo "final_spread_ua = $&spread"
if spread > 20
  echo "coil current not settled at the end of the run"
  quit 1
end
let err = abs(i(vicoil) - ifin)
meas tran tlast when err=78e-6 cross=last
let ts = (tlast - 10u)*1e6
let ifm = ifin*1e3
let ism = istart*1e3
let ipm = ipk*1e3
echo "i_start_ma = $&ism"
echo "i_final_ma = $&ifm"
echo "i_peak_ma = $&ipm"
echo "t_settle_us = $&ts"
.endc
.end
