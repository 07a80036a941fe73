r7_reset -- reset at full scale, CAL exit at code 0, VDD lost at full scale
* Design-review runs R7 and R8 (first part) on the whole circuit, with the
* logic's lines driven as rtl/khc_cal.sv drives them: on RST_N's fall its
* asynchronous reset raises CAL and BAL and clears the trim word at once;
* leaving CAL it drops CAL and BAL together with the word found. The word
* is found first on the same sample (trim_search.inc). Static drive keeps
* the transient free of co-simulation, whose event handling cut ngspice's
* time step seven-fold: the same sequence with the logic in d_cosim had not
* finished after 30 minutes at tt.
*   event A,  10 us: reset at code +255 (20 mA flowing);
*   event B,  75 us: CAL exit at code 0 (code 0 from 15 us, word back at
*            70 us; with the logic, RST_N low for 30 us and a 34-cycle
*            search put the exit 65 us after the reset, by when the
*            freewheeling current has decayed): R8's peak coil current
*            after the exit, 75-100 us;
*   event C, 140 us: reset at code -255 (code 255, SIGN 1 from 100 us, run);
*   event D, 215 us: VDD falls to 0 in 100 ns at code -255 (run again from
*            175 us).
* The waveforms go to r7.txt; benches/meas/post.py prints the lowest and
* highest voltage of COILA, COILB (pins) and FOOT (the pass device's drain)
* in the 30 us after A, C and D, and over all three (r7_min_v, r7_max_v:
* within -0.7 ... +1.5 V), and the peak coil-winding current over 75-100 us
* (r8_cal_exit_peak_ma).
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/rig_code.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 pwl(0 0 100u 0 100.001u {vdd})
.options method=gear reltol=1e-4
.include $ROOT/benches/trim_search.inc
.control
* code 255 at first, 0 from 15 us, 255 from 100 us (ngspice does not
* substitute a variable inside @name[param], so each source is named;
* the DC values, which the transient's first point takes, match t = 0)
foreach k 0 1 2 3 4 5 6 7
  alter vc$k dc = $vd
end
alter @vc0[pwl] = [ 0 $vd 15u $vd 15.001u 0 100u 0 100.001u $vd ]
alter @vc1[pwl] = [ 0 $vd 15u $vd 15.001u 0 100u 0 100.001u $vd ]
alter @vc2[pwl] = [ 0 $vd 15u $vd 15.001u 0 100u 0 100.001u $vd ]
alter @vc3[pwl] = [ 0 $vd 15u $vd 15.001u 0 100u 0 100.001u $vd ]
alter @vc4[pwl] = [ 0 $vd 15u $vd 15.001u 0 100u 0 100.001u $vd ]
alter @vc5[pwl] = [ 0 $vd 15u $vd 15.001u 0 100u 0 100.001u $vd ]
alter @vc6[pwl] = [ 0 $vd 15u $vd 15.001u 0 100u 0 100.001u $vd ]
alter @vc7[pwl] = [ 0 $vd 15u $vd 15.001u 0 100u 0 100.001u $vd ]
* CAL and BAL: high from A (10 us) to the exit (75 us), from C (140 us) to
* 175 us
alter @vcal[pwl] = [ 0 0 10u 0 10.001u $vd 75u $vd 75.001u 0 140u 0 140.001u $vd 175u $vd 175.001u 0 ]
alter @vbal[pwl] = [ 0 0 10u 0 10.001u $vd 75u $vd 75.001u 0 140u 0 140.001u $vd 175u $vd 175.001u 0 ]
* the word: cleared by each reset, back before each exit
let tv = @vt6[dc]
if tv > 0.5
  alter @vt6[pwl] = [ 0 $vd 10u $vd 10.001u 0 70u 0 70.001u $vd 140u $vd 140.001u 0 170u 0 170.001u $vd ]
end
let tv = @vt5[dc]
if tv > 0.5
  alter @vt5[pwl] = [ 0 $vd 10u $vd 10.001u 0 70u 0 70.001u $vd 140u $vd 140.001u 0 170u 0 170.001u $vd ]
end
let tv = @vt4[dc]
if tv > 0.5
  alter @vt4[pwl] = [ 0 $vd 10u $vd 10.001u 0 70u 0 70.001u $vd 140u $vd 140.001u 0 170u 0 170.001u $vd ]
end
let tv = @vt3[dc]
if tv > 0.5
  alter @vt3[pwl] = [ 0 $vd 10u $vd 10.001u 0 70u 0 70.001u $vd 140u $vd 140.001u 0 170u 0 170.001u $vd ]
end
let tv = @vt2[dc]
if tv > 0.5
  alter @vt2[pwl] = [ 0 $vd 10u $vd 10.001u 0 70u 0 70.001u $vd 140u $vd 140.001u 0 170u 0 170.001u $vd ]
end
let tv = @vt1[dc]
if tv > 0.5
  alter @vt1[pwl] = [ 0 $vd 10u $vd 10.001u 0 70u 0 70.001u $vd 140u $vd 140.001u 0 170u 0 170.001u $vd ]
end
let tv = @vt0[dc]
if tv > 0.5
  alter @vt0[pwl] = [ 0 $vd 10u $vd 10.001u 0 70u 0 70.001u $vd 140u $vd 140.001u 0 170u 0 170.001u $vd ]
end
alter @vdd[pwl] = [ 0 $vd 215u $vd 215.1u 0 ]
save i(vicoil) i(l.xcoil.lc) v(coila) v(coilb) v(xdut.xa.foot_c)
tran 50n 245u
set wr_singlescale
wrdata r7.txt v(coila) v(coilb) v(xdut.xa.foot_c) i(l.xcoil.lc)
.endc
.end
