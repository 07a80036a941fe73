sweep -- coil current at all 256 codes (SIGN = 0), after trim
* Rows: code_sweep_dnl (worst |DNL| over the steps from code 1 to 255,
* <= 0.5 LSB), gain_typical (|I(255)/(255 x 78.43 uA) - 1| <= 2 %).
* One operating point per code on the same sample; the LSB of the DNL is
* the mean step (I(255) - I(1))/254. Bridge supply: the corner's.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 0
.options method=gear reltol=1e-4
.include $ROOT/benches/trim_search.inc
.control
set smax = -1
set smin = 1
set iprev = 0
set i1 = 0
set code = 0
while $code < 256
  foreach k 0 1 2 3 4 5 6 7
    let bit = floor($code/2^$k) - 2*floor($code/2^($k+1))
    let lvl = bit*$vd
    alter vc$k dc = $&lvl
  end
  op
  let icode = i(vicoil)
  if $code = 1
    set i1 = $&icode
  end
  if $code >= 2
    let st = icode - $iprev
    if st > $smax
      set smax = $&st
    end
    if st < $smin
      set smin = $&st
    end
  end
  set iprev = $&icode
  let cn = $code + 1
  set code = $&cn
end
let lsb = ($iprev - $i1)/254
let dhi = abs($smax/lsb - 1)
let dlo = abs($smin/lsb - 1)
let dnl = dhi
if dlo > dhi
  let dnl = dlo
end
let gerr = abs($iprev/(255*78.43e-6) - 1)*100
let i255 = $iprev*1e3
echo "i255_ma = $&i255"
echo "lsb_ua = $&lsb"
echo "dnl_max_lsb = $&dnl"
echo "gain_err_pct = $&gerr"
.endc
.end
