r7_reset -- reset at full scale, recalibration at code 0, VDD lost at full scale
* Design-review runs R7 and R8 (first part), with the logic (logic.inc):
*   event A,  80 us: RST_N falls at code +255 (20 mA flowing);
*   event B, 110 us: RST_N rises with code 0: calibration, then CAL exit
*            at code 0 (R8: peak coil current after the exit);
*   event C, 220 us: RST_N falls at code -255 (code 255, SIGN 1 from 160 us);
*   event D, 330 us: VDD falls to 0 in 100 ns at code -255 (RST_N high
*            again from 240 us, recalibrated).
* The waveforms go to r7.txt; benches/meas/post.py prints the lowest and
* highest voltage of COILA, COILB (pins) and FOOT (the pass device's drain)
* in the 30 us after A, C and D, and over all three (r7_min_v, r7_max_v:
* within -0.7 ... +1.5 V), and the peak coil current from DONE's rise after
* event B to 160 us (r8_cal_exit_peak_ma).
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/dut.inc
.include $ROOT/benches/logic.inc
* code: 255 until 85 us, 0 until 160 us, then 255; SIGN 1 from 160 us
Vc0 d_c0 0 pwl(0 {vdd} 85u {vdd} 85.001u 0 160u 0 160.001u {vdd})
Vc1 d_c1 0 pwl(0 {vdd} 85u {vdd} 85.001u 0 160u 0 160.001u {vdd})
Vc2 d_c2 0 pwl(0 {vdd} 85u {vdd} 85.001u 0 160u 0 160.001u {vdd})
Vc3 d_c3 0 pwl(0 {vdd} 85u {vdd} 85.001u 0 160u 0 160.001u {vdd})
Vc4 d_c4 0 pwl(0 {vdd} 85u {vdd} 85.001u 0 160u 0 160.001u {vdd})
Vc5 d_c5 0 pwl(0 {vdd} 85u {vdd} 85.001u 0 160u 0 160.001u {vdd})
Vc6 d_c6 0 pwl(0 {vdd} 85u {vdd} 85.001u 0 160u 0 160.001u {vdd})
Vc7 d_c7 0 pwl(0 {vdd} 85u {vdd} 85.001u 0 160u 0 160.001u {vdd})
Vsg d_sign 0 pwl(0 0 160u 0 160.001u {vdd})
Vclk d_clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Rclk d_clk clk 1k
Vrst d_rst 0 pwl(0 0 5u 0 5.001u {vdd} 80u {vdd} 80.001u 0 110u 0 110.001u {vdd}
+ 220u {vdd} 220.001u 0 240u 0 240.001u {vdd})
Rrst d_rst rst_n 1k
.include $ROOT/benches/logic_hold.inc
.options method=gear reltol=1e-4
.control
set num_threads=1
op
let tsx = v(vdd_s)
set vd = $&tsx
alter @vdd[pwl] = [ 0 $vd 330u $vd 330.1u 0 ]
save i(vicoil) v(coila) v(coilb) v(xdut.xa.foot_c) v(done)
tran 50n 360u
set wr_singlescale
wrdata r7.txt v(coila) v(coilb) v(xdut.xa.foot_c) i(vicoil) v(done)
.endc
.end
