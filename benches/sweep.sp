sweep -- DNL and gain of the coil current from its bit weights (SIGN = 0)
* Rows: code_sweep_dnl (worst |DNL| over the steps from code 1 to 255,
* <= 0.5 LSB), gain_typical (|I(255)/(255 x 78.43 uA) - 1| <= 2 %).
* After the trim search on the same sample, operating points at codes 1, 2,
* 3, 4, 8, 16, 32, 64, 128 and 255 give the weight of each bit and the
* current with no bit set (code 0 itself is not a converging operating
* point); benches/meas/post.py builds every code from them by
* superposition, checks the superposition against the measured code 255
* (it fails beyond 0.1 LSB) and prints the worst |DNL| over steps 2..255
* (an estimate from the bit weights, said so in its name) and the gain error
* of the measured code 255. A DC sweep over every code takes 50-110 minutes
* a corner here; it is benches/sweep_full.sp, `make sweep-full`.
* Bridge supply: the corner's.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/rig_code.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 0
.options method=gear reltol=1e-4
.include $ROOT/benches/trim_search.inc
.control
foreach code 1 2 3 4 8 16 32 64 128 255
  foreach k 0 1 2 3 4 5 6 7
    let bit = floor($code/2^$k) - 2*floor($code/2^($k+1))
    let lvl = bit*$vd
    alter vc$k dc = $&lvl
  end
  destroy all
  op
  let icode = i(vicoil)
  echo "$code $&icode" >> sweep.txt
end
.endc
.end
