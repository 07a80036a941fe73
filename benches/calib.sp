calib -- start-up calibration by khc_cal, then the coil current at code 0
* Rows: zero_after_trim (<= 78 uA), calibration_cycles (<= 40),
* offset_before_trim (reported). The logic runs in Icarus (logic.inc).
* 1. Offset before trim: an operating point with the loop closed at code
*    128, trim word 0, CAL low (the logic's CAL and BAL lines are taken over
*    by static sources for this point only): vos_uv = V(INN) - V(VR) at the
*    OTA's pins.
* 2. Transient: RST_N rises at 5 us, CLK 1 MHz; the logic calibrates; then
*    code 0 until 200 us and code 4 from 200 us to 500 us.
*    cal_cycles: rising CLK edges after RST_N's rise up to DONE's rise.
*    i0: the largest |I_coil| over 180-200 us (code 0; the current decays
*    towards its final value from above, so this is an upper bound), and
*    |I(4) - 4 x 78.43 uA| with I(4) the mean over 480-500 us; i0_ua is the
*    larger of the two, so that a residual of either sign shows.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/dut.inc
.include $ROOT/benches/logic.inc
* CODE and SIGN pins
Vc0 d_c0 0 0
Vc1 d_c1 0 0
Vc2 d_c2 0 pwl(0 0 200u 0 200.001u {vdd})
Vc3 d_c3 0 0
Vc4 d_c4 0 0
Vc5 d_c5 0 0
Vc6 d_c6 0 0
Vc7 d_c7 0 0
Vsg d_sign 0 0
* CLK and RST_N pins, 1 ns edges through 1 kohm
Vclk d_clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Rclk d_clk clk 1k
Vrst d_rst 0 pwl(0 0 5u 0 5.001u {vdd})
Rrst d_rst rst_n 1k
* the logic's outputs to khc_analog's boundary cells; L_CAL and L_BAL can
* be taken over by static sources (Vscal, Vsbal) for the offset point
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
Vscal s_cal 0 0
Vsbal s_bal 0 0
Rscal s_cal l_cal 1e12
Rsbal s_bal l_bal 1e12
.options method=gear reltol=1e-4
.control
set num_threads=1
* ---- 1. offset before trim ----
alter rlcal r = 1e12
alter rlbal r = 1e12
alter rscal r = 1
alter rsbal r = 1
op
let tsx = v(vdd_s)
set vd = $&tsx
alter vc7 dc = $vd
op
let vos = (v(xdut.vsk) - v(xdut.xa.vr))*1e6
echo "vos_uv = $&vos"
alter vc7 dc = 0
alter rlcal r = 1
alter rlbal r = 1
alter rscal r = 1e12
alter rsbal r = 1e12
* ---- 2. calibration and code 0, code 4 ----
save i(vicoil) v(done) v(rst_n) v(clk) v(trimsat) v(xdut.xa.vg) v(xdut.xa.vg0)
tran 50n 500u
meas tran trst when v(rst_n)=0.6 rise=1
meas tran tdone when v(done)=0.6 rise=1
let ncyc = floor((tdone - 0.5u)/1u) - floor((trst - 0.5u)/1u)
echo "cal_cycles = $&ncyc"
meas tran i0max max i(vicoil) from=180u to=200u
meas tran i0min min i(vicoil) from=180u to=200u
meas tran i4 avg i(vicoil) from=480u to=500u
meas tran i4max max i(vicoil) from=480u to=500u
meas tran i4min min i(vicoil) from=480u to=500u
let a0 = abs(i0max)
if abs(i0min) > a0
  let a0 = abs(i0min)
end
let e4 = abs(i4 - 4*78.43e-6)
let i0u = a0
if e4 > a0
  let i0u = e4
end
let i0u = i0u*1e6
let a0u = a0*1e6
let i4u = i4*1e6
let w4 = (i4max - i4min)*1e6
echo "i_code0_ua = $&a0u"
echo "i_code4_ua = $&i4u"
echo "i_code4_window_ua = $&w4"
echo "i0_ua = $&i0u"
meas tran sat avg v(trimsat) from=480u to=500u
echo "trimsat_v = $&sat"
.endc
.end
