r8_vbr_step -- the bridge supply arriving at code 255
* Design-review run R8 (third part): trim word found first (static drive,
* trim_search.inc), code 255 running with VBR at 0; VBR steps to 140 mV
* in 100 ns at 10 us. Prints the peak coil current over 10-110 us
* (r8_vbr_step_peak_ma, at most 1.25 x full scale) and the final current,
* both of the coil winding (the coil model's inductor; see settle.sp).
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
alter @vbr[pwl] = [ 0 0 10u 0 10.1u 0.14 ]
save i(vicoil) i(l.xcoil.lc) v(xdut.xa.vg)
* limit the step to 20 ns: at 50 ns the ff_cold run stopped 2 us after the
* step (time step too small at the H-bridge's clamp diodes)
tran 20n 110u 0 20n
meas tran ipk max i(l.xcoil.lc) from=10u to=110u
meas tran ifin avg i(l.xcoil.lc) from=100u to=110u
let pk = ipk*1e3
let fin = ifin*1e3
echo "r8_vbr_step_peak_ma = $&pk"
echo "r8_vbr_step_final_ma = $&fin"
.endc
.end
