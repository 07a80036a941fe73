r7_reset -- reset at full scale, recalibration at code 0, VDD lost at full scale
* Design-review runs R7 and R8 (first part), with the logic (logic.inc):
*   event A, 100 us: RST_N falls at code +255 (20 mA flowing);
*   event B, 130 us: RST_N rises with code 0: calibration, then CAL exit
*            at code 0 (R8: peak coil current after the exit);
*   event C, 330 us: RST_N falls at code -255;
*   event D, 480 us: VDD falls to 0 in 100 ns at code -255.
* Prints the lowest and highest voltage of COILA, COILB (pins) and FOOT
* (the pass device's drain) in the 30 us after A, C and D, and over all
* three (r7_min_v, r7_max_v: within -0.7 ... +1.5 V), and the peak coil
* current after the CAL exit of event B (r8_cal_exit_peak_ma).
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/dut.inc
.include $ROOT/benches/logic.inc
* code: 255 until 105 us, 0 until 230 us, then 255; SIGN 1 from 230 us
Vc0 d_c0 0 pwl(0 {vdd} 105u {vdd} 105.001u 0 230u 0 230.001u {vdd})
Vc1 d_c1 0 pwl(0 {vdd} 105u {vdd} 105.001u 0 230u 0 230.001u {vdd})
Vc2 d_c2 0 pwl(0 {vdd} 105u {vdd} 105.001u 0 230u 0 230.001u {vdd})
Vc3 d_c3 0 pwl(0 {vdd} 105u {vdd} 105.001u 0 230u 0 230.001u {vdd})
Vc4 d_c4 0 pwl(0 {vdd} 105u {vdd} 105.001u 0 230u 0 230.001u {vdd})
Vc5 d_c5 0 pwl(0 {vdd} 105u {vdd} 105.001u 0 230u 0 230.001u {vdd})
Vc6 d_c6 0 pwl(0 {vdd} 105u {vdd} 105.001u 0 230u 0 230.001u {vdd})
Vc7 d_c7 0 pwl(0 {vdd} 105u {vdd} 105.001u 0 230u 0 230.001u {vdd})
Vsg d_sign 0 pwl(0 0 230u 0 230.001u {vdd})
Vclk d_clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Rclk d_clk clk 1k
Vrst d_rst 0 pwl(0 0 5u 0 5.001u {vdd} 100u {vdd} 100.001u 0 130u 0 130.001u {vdd}
+ 330u {vdd} 330.001u 0 360u 0 360.001u {vdd})
Rrst d_rst rst_n 1k
Rlt6 g_t6 l_t6 1
Rlt5 g_t5 l_t5 1
Rlt4 g_t4 l_t4 1
Rlt3 g_t3 l_t3 1
Rlt2 g_t2 l_t2 1
Rlt1 g_t1 l_t1 1
Rlt0 g_t0 l_t0 1
Rlhf g_half l_half 1
Rlck g_ck l_cmpck 1
Rlcal g_cal l_cal 1
Rlbal g_bal l_bal 1
.options method=gear reltol=1e-4
.control
set num_threads=1
op
let tsx = v(vdd_s)
set vd = $&tsx
alter @vdd[pwl] = [ 0 $vd 480u $vd 480.1u 0 ]
save i(vicoil) v(coila) v(coilb) v(xdut.xa.foot_c) v(done)
tran 50n 510u
set r7min = 10
set r7max = -10
let vlo = 0
let vhi = 0
foreach ev A C D
  if $ev = A
    set t0 = 100u
  end
  if $ev = C
    set t0 = 330u
  end
  if $ev = D
    set t0 = 480u
  end
  let t1 = $t0 + 30u
  foreach nd coila coilb xdut.xa.foot_c
    * a failed measure must not leave the last node's value behind
    unlet vlo vhi
    meas tran vlo min v($nd) from=$t0 to=$&t1
    meas tran vhi max v($nd) from=$t0 to=$&t1
    if vlo < $r7min
      set r7min = $&vlo
    end
    if vhi > $r7max
      set r7max = $&vhi
    end
  end
  echo "event $ev: running min $r7min max $r7max"
end
echo "r7_min_v = $r7min"
echo "r7_max_v = $r7max"
meas tran tdone2 when v(done)=0.6 rise=1 from=130u
meas tran ipk max i(vicoil) from=$&tdone2 to=230u
meas tran imn min i(vicoil) from=$&tdone2 to=230u
let pk = abs(ipk)
if abs(imn) > pk
  let pk = abs(imn)
end
let pkm = pk*1e3
echo "r8_cal_exit_peak_ma = $&pkm"
.endc
.end
