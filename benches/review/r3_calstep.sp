r3_calstep -- one calibration decision after a large one: +1.9 LSB, then -0.1 LSB
* Design-review run R3 on the whole circuit (khc_analog, static drive of the
* logic's lines, as khc_cal drives them in the search): CAL = 1, HALF = 1,
* T6 = 1 throughout. The residual offset is made by a bench-only current
* sink Ios on the OTA's folding node X1 (a probe on the flattened node
* xdut.xa.xcore.xota.x1; a sink there raises VG as a positive input offset
* does). Two bisections of Ios with BAL = 0 find where VG crosses VG0 with
* word A (M = 2) and word B (M = 4); their difference is two trim LSBs, and
* Ios is set so that the residual is +1.9 LSB with word A and so -0.1 LSB
* with word B. Transient: BAL = 1 until 1 us, word A released at 1 us, the
* comparator clocked at 3 us (2 us later, as khc_cal does); word B and
* BAL = 1 at 4 us, released at 5 us, clocked at 7 us. The comparator must
* read 1 after the first decision and 0 after the second: r3_resolved = 1.
* Prints VG - VG0 at each clock edge and the last crossing of VG0 after the
* second release.
.param ibias=10u w1=1 w2=0 wb=1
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
Vt2 d_t2 0 dc {vdd*w2} pwl(0 0 4u 0 4.001u {vdd})
Vt1 d_t1 0 dc {vdd*w1} pwl(0 {vdd} 4u {vdd} 4.001u 0)
Vt0 d_t0 0 0
Vbal d_bal 0 dc {vdd*wb} pwl(0 {vdd} 1u {vdd} 1.001u 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0)
Vck d_ck 0 pwl(0 0 3u 0 3.001u {vdd} 3.5u {vdd} 3.501u 0 7u 0 7.001u {vdd} 7.5u {vdd} 7.501u 0)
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
.options method=gear reltol=1e-4
.control
set num_threads=1
* trip currents of word A (M = 2) and word B (M = 4), BAL = 0, each by a
* bisection of 16 operating points over -40 ... +40 nA
alterparam wb=0
* The comparator's storage plates float while BAL is low, a state that
* lasts only 2 us in use, so these DC points get 1e-12 S from every node to
* ground (1 pA/V, against the 0.7-2 nA trim LSB at X1); the transient starts
* with BAL high and runs without it. `reset` reloads the options, so the
* line follows it.
* word 0 = A (M = 2), word 1 = B (M = 4)
foreach nw 0 1
  if $nw = 0
    alterparam w1=1
    alterparam w2=0
  else
    alterparam w1=0
    alterparam w2=1
  end
  reset
  option gshunt=1e-12
  set lo = -40e-9
  set hi = 40e-9
  repeat 16
    let mid = ($lo + $hi)/2
    alter ios dc = $&mid
    destroy all
    op
    if v(xdut.xa.vg) > v(xdut.xa.vg0)
      set hi = $&mid
    else
      set lo = $&mid
    end
  end
  let trip = ($lo + $hi)/2
  set trip_$nw = $&trip
end
let lsbi = ($trip_1 - $trip_0)/2
let lsbn = lsbi*1e9
echo "r3_lsb_na = $&lsbn"
let ios = $trip_1 - 0.1*lsbi
set sios = $&ios
* the transient starts from the sources' values at t = 0
alterparam w1=1
alterparam w2=0
alterparam wb=1
reset
alter ios dc = $sios
save v(xdut.xa.vg) v(xdut.xa.vg0) v(cmp) v(vdd_s)
tran 2n 9u
let vx = v(xdut.xa.vg) - v(xdut.xa.vg0)
meas tran vx_a find vx at=3u
meas tran vx_b find vx at=7u
meas tran cmp_a find v(cmp) at=3.9u
meas tran cmp_b find v(cmp) at=7.9u
meas tran vdm find v(vdd_s) at=1u
let vxa = vx_a*1e3
let vxb = vx_b*1e3
echo "r3_vg_minus_vg0_a_mv = $&vxa"
echo "r3_vg_minus_vg0_b_mv = $&vxb"
echo "r3_cmp_a_v = $&cmp_a"
echo "r3_cmp_b_v = $&cmp_b"
let ok = 0
if cmp_a > vdm/2
  if cmp_b < vdm/2
    let ok = 1
  end
end
echo "r3_resolved = $&ok"
meas tran t_cross when vx=0 cross=last from=5u
let tc = (t_cross - 5u)*1e6
echo "r3_cross_after_release_us = $&tc"
.endc
.end
