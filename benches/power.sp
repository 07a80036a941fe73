power -- mean current from the 1.2 V supply at code 255
* Row: supply_current (<= 650 uA, typical). The IBIAS current comes from
* its own source (rig.inc), so the figure is the IP's VDD current alone:
* the mean of the current through the VDD source over 40-60 us of a
* transient at code 255, SIGN = 0, after the trim search.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/rig_code.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 0
.options method=gear reltol=1e-4
.include $ROOT/benches/trim_search.inc
.control
foreach k 0 1 2 3 4 5 6 7
  alter vc$k dc = $vd
end
save i(vdd) i(vicoil)
tran 100n 60u
meas tran iddm avg i(vdd) from=40u to=60u
meas tran icm avg i(vicoil) from=40u to=60u
let idd = -iddm*1e6
let ic = icm*1e3
echo "i_coil_ma = $&ic"
echo "idd_ua = $&idd"
.endc
.end
