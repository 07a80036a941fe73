r8_bias_late -- IBIAS switched on 10 us after RST_N rises
* Design-review run R8 (second part), with the logic (logic.inc): the same
* sample is calibrated twice, first with IBIAS present from the start, then
* with IBIAS arriving 10 us after RST_N's rise (15 us). The trim word must
* come out the same and TRIMSAT stay low: the search waits for BIAS_OK.
* Prints both words (0..127, T6 = 64), the difference of their corrections
* (sign times magnitude, in trim LSB), TRIMSAT of the late run and the
* cycles from RST_N's rise to DONE in each; the word and TRIMSAT are read 2
* us after DONE, where each run ends.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/dut.inc
.include $ROOT/benches/logic.inc
Vc0 d_c0 0 0
Vc1 d_c1 0 0
Vc2 d_c2 0 0
Vc3 d_c3 0 0
Vc4 d_c4 0 0
Vc5 d_c5 0 0
Vc6 d_c6 0 0
Vc7 d_c7 0 0
Vsg d_sign 0 0
Vclk d_clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Rclk d_clk clk 1k
Vrst d_rst 0 pwl(0 0 5u 0 5.001u {vdd})
Rrst d_rst rst_n 1k
.include $ROOT/benches/logic_hold.inc
.options method=gear reltol=1e-4
.control
set num_threads=1
* ngspice's own trtol for the analog circuit, where XSPICE devices would cut
* it to 1, as in benches/calib.inc
option xtrtol=7
save v(done) v(rst_n) v(trimsat) v(g_t6) v(g_t5) v(g_t4) v(g_t3) v(g_t2) v(g_t1) v(g_t0)
* run 0: IBIAS present from the start; run 1: IBIAS from 15 us
foreach nrun 0 1
  if $nrun = 1
    alter @ibias[pwl] = [ 0 0 15u 0 15.1u 10u ]
  end
  * run on to 2 us after DONE (to 55 us if it never rises), where the word
  * and TRIMSAT are read
  delete all
  stop when v(done) > 0.6
  tran 50n 55u
  if v(done)[length(v(done)) - 1] > 0.6
    let tstop = time[length(time) - 1] + 2u
    set tstop = $&tstop
    delete all
    stop when time > $tstop
    resume
  end
  delete all
  meas tran trst when v(rst_n)=0.6 rise=1
  meas tran tdone when v(done)=0.6 rise=1
  let ncyc = floor((tdone - 0.5u)/1u) - floor((trst - 0.5u)/1u)
  let w = 0
  foreach k 6 5 4 3 2 1 0
    let lv = v(g_t$k)[length(v(g_t$k)) - 1]
    if lv > 0.6
      let w = w + 2^$k
    end
  end
  * the correction in trim LSB, sign times magnitude: words 0 and 64 are
  * both no correction once HALF is off
  let corr = -w
  if w >= 64
    let corr = w - 64
  end
  let sat = v(trimsat)[length(v(trimsat)) - 1]
  echo "run $nrun: cycles $&ncyc word $&w correction $&corr LSB trimsat $&sat"
  if $nrun = 0
    set w_early = $&w
    set c_early = $&corr
  else
    echo "r8_word_early = $w_early"
    echo "r8_word_late = $&w"
    let dw = abs(corr - $c_early)
    echo "r8_word_diff = $&dw"
    echo "r8_late_trimsat_v = $&sat"
    echo "r8_late_cycles = $&ncyc"
  end
end
.endc
.end
