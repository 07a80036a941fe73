r3_calstep -- one calibration decision after a large one: +1.9 LSB, then -0.1 LSB
* Design-review run R3 on khc_analog, the logic's lines driven as khc_cal
* drives them in the search: CAL, HALF and T6 high, word A (M = 2) then
* word B (M = 4). The residual comes from a bench-only sink Ios on the OTA's
* folding node X1, which raises VG as a positive input offset does.
*
* A word's trip is the Ios at which the balance transconductor (BAL high,
* loop closed) puts no current into Y1, so that the balanced state is also
* the open OTA's DC solution. That current is read as V(DB) - V(Y1) across
* its switch XSWA, linear in Ios: two operating points a word, at 0 and
* 10 nA, give the trip by interpolation. The trips differ by two trim LSB,
* and Ios is set 0.1 LSB below word B's: +1.9 LSB with A, -0.1 LSB with B.
*
* The transient starts balanced with word A and follows khc_cal at 1 MHz:
* BAL released at 1 us, CMPCK high 3-4 us, word B and BAL at 4 us, released
* at 5 us, CMPCK from 7 us. CMP, read at 3.99 us and 7.5 us, must be 1 then
* 0 (r3_resolved = 1).
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_code.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 0
Ccmp cmp 0 5f
Cbok bias_ok 0 5f
Ios xdut.xa.xcore.xota.x1 0 0

* the logic's lines, through 1 kohm, 1 ns edges
Vcal  d_cal  0 {vdd}
Vhalf d_half 0 {vdd}
Vt6 d_t6 0 {vdd}
Vt5 d_t5 0 0
Vt4 d_t4 0 0
Vt3 d_t3 0 0
Vt2 d_t2 0 dc 0 pwl(0 0 4u 0 4.001u {vdd})
Vt1 d_t1 0 dc {vdd} pwl(0 {vdd} 4u {vdd} 4.001u 0)
Vt0 d_t0 0 0
Vbal d_bal 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.001u 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0)
Vck d_ck 0 pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0 7u 0 7.001u {vdd})
Rcal  d_cal l_cal 1k
Rhalf d_half l_half 1k
Rbal  d_bal l_bal 1k
Rck   d_ck l_cmpck 1k
Rt6 d_t6 l_t6 1k
Rt5 d_t5 l_t5 1k
Rt4 d_t4 l_t4 1k
Rt3 d_t3 l_t3 1k
Rt2 d_t2 l_t2 1k
Rt1 d_t1 l_t1 1k
Rt0 d_t0 l_t0 1k

* Gear, as the latch regenerates in ns after long quiet spans
.options method=gear reltol=1e-4
.control
set num_threads=1
set di = 10e-9

* word A, balanced, at Ios = 0 and 10 nA
destroy all
op
let vddx = v(vdd_s)
set vd = $&vddx
let sw = v(xdut.xa.xcore.xota.db) - v(xdut.xa.xcore.xota.y1)
set sa0 = $&sw
alter ios dc = $di
destroy all
op
let sw = v(xdut.xa.xcore.xota.db) - v(xdut.xa.xcore.xota.y1)
set sa1 = $&sw

* word B, balanced, at Ios = 10 nA and 0
alter vt1 dc = 0
alter vt2 dc = $vd
destroy all
op
let sw = v(xdut.xa.xcore.xota.db) - v(xdut.xa.xcore.xota.y1)
set sb1 = $&sw
alter ios dc = 0
destroy all
op
let sw = v(xdut.xa.xcore.xota.db) - v(xdut.xa.xcore.xota.y1)
set sb0 = $&sw

* interpolate the trips, set Ios 0.1 LSB below word B's
let trip_a = 0 - ($sa0)*$di/(($sa1) - ($sa0))
let trip_b = 0 - ($sb0)*$di/(($sb1) - ($sb0))
let lsbi = (trip_b - trip_a)/2
let ios = trip_b - 0.1*lsbi
let tan = trip_a*1e9
let tbn = trip_b*1e9
let lsbn = lsbi*1e9
let iosn = ios*1e9
echo "r3_trip_a_na = $&tan"
echo "r3_trip_b_na = $&tbn"
echo "r3_lsb_na = $&lsbn"
echo "r3_ios_na = $&iosn"
alter ios dc = $&ios
set lsb_a = $&lsbi

* run both decisions
* The transient's operating point takes the sources' values at t = 0, so
* it starts from word A although their DC values now hold word B. Steps
* are held to 10 ns: at 20 ns the edge at 4 us stopped with the time step
* too small when VG sat low there (Ios = 0, tt).
destroy all
save v(xdut.xa.vg) v(xdut.xa.vg0) v(cmp) v(vdd_s)
tran 10n 7.5u 0 10n
let vx = v(xdut.xa.vg) - v(xdut.xa.vg0)
meas tran vx_rel_a find vx at=1u
meas tran vx_a find vx at=3u
meas tran vx_rel_b find vx at=5u
meas tran vx_b find vx at=7u
meas tran cmp_a find v(cmp) at=3.99u
meas tran cmp_b find v(cmp) at=7.5u
meas tran vdm find v(vdd_s) at=1u

* report VG against VG0 at each clock, VG's move since the release
let vxa = vx_a*1e3
let vxb = vx_b*1e3
let mva = (vx_a - vx_rel_a)*1e3
let mvb = (vx_b - vx_rel_b)*1e3
echo "r3_vg_minus_vg0_a_mv = $&vxa"
echo "r3_vg_minus_vg0_b_mv = $&vxb"
echo "r3_vg_move_a_mv = $&mva"
echo "r3_vg_move_b_mv = $&mvb"
echo "r3_cmp_a_v = $&cmp_a"
echo "r3_cmp_b_v = $&cmp_b"
* both decisions right, and only on trips in the order of the words: a
* residual set from trips the wrong way round tests nothing
let ok = 0
if $lsb_a > 0
  if cmp_a > vdm/2
    if cmp_b < vdm/2
      let ok = 1
    end
  end
end
echo "r3_resolved = $&ok"
.endc
.end
