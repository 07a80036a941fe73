* calib.inc -- the body of the calibration decks (benches/calib.sp and
* benches/review/calib_ring.sp), which differ in how long they run after DONE
* The logic runs as a Verilator model in
* d_cosim (logic.inc); each of its outputs reaches khc_analog's boundary
* cells through 1 ohm, and a static source through 1e12 ohm can take the
* line over (the two resistances are swapped by `alter`) for the DC points.
* 1. Offset before trim: an operating point with the loop closed at code
*    128, trim word 0, CAL low: vos_uv = V(INN) - V(VR) at the OTA's pins.
* 2. Transient: RST_N rises at 2 us, CLK 1 MHz, code 0; the logic
*    calibrates. The transient stops done_tail after DONE rises (at 52 us
*    if it never does); the deck that includes this file sets done_tail.
*    The waveforms go to calib.txt, and benches/meas/post.py counts the
*    rising CLK edges after RST_N's rise up to DONE's rise (cal_cycles),
*    reads TRIMSAT 0.5 us after DONE and, with a tail of 7 us, the coil
*    current's peak-to-peak ringing from 5 to 7 us after DONE (ring_pp_ua).
* 3. The trim word that the logic holds at the end is read from its output
*    lines and held by the static sources (CAL, HALF, BAL low, as after
*    DONE); operating points at code 4 and at code 0 give the settled coil
*    currents (written to calib_dc.txt), and V(VS) - V(VR) at the OTA's pins
*    at code 0 (vs_vr_code0_uv, the review's R4 run). post.py prints i0_ua,
*    the larger of |I(0)| and |I(4) - 4 x 78.43 uA|, so that a residual of
*    either sign shows (the pass device only sinks: a negative residual
*    gives 0 at code 0).
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_code.inc
.include $ROOT/benches/dut.inc
.include $ROOT/benches/logic.inc
Vsg d_sign 0 0
* CLK and RST_N pins, 1 ns edges through 1 kohm
Vclk d_clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Rclk d_clk clk 1k
Vrst d_rst 0 pwl(0 0 2u 0 2.001u {vdd})
Rrst d_rst rst_n 1k
.include $ROOT/benches/logic_hold.inc
.options method=gear reltol=1e-4
* a current tolerance of 100 pA, as in fullscale and loop: at ngspice's
* 1 pA the transient stopped mid-search with "timestep too small" at a
* clamp diode of the bridge (ff_cold, sample 6); the currents read are
* microamperes, and tt and ff_hot sample 1 gave the same trim word and
* V(VS) - V(VR) with either
.options abstol=1e-10 chgtol=1e-15
.control
set num_threads=1
set wr_singlescale
* 1 pS from every node to ground, as in trim_search.inc: the operating
* point at code 4 after the transient failed with NaN node voltages in
* one ff_cold sample without it (calib, schematic)
option gshunt=1e-12
* ---- 1. offset before trim (static sources hold the logic's lines) ----
let tsx = @vdd[pwl]
let tsv = tsx[1]
set vd = $&tsv
foreach ln t6 t5 t4 t3 t2 t1 t0 cal bal half ck
  alter rl$ln r = 1e12
  alter rs$ln r = 1
end
alter vc7 dc = $vd
destroy all
op
let vos = (v(xdut.vsk) - v(xdut.xa.vr))*1e6
echo "vos_uv = $&vos"
alter vc7 dc = 0
foreach ln t6 t5 t4 t3 t2 t1 t0 cal bal half ck
  alter rl$ln r = 1
  alter rs$ln r = 1e12
end
* ---- 2. calibration by the logic ----
* XSPICE devices cut trtol to 1 by default; 7 is ngspice's own default for
* the analog circuit, and halves the run time here with the same trim word
* and figures (tt, xtrtol 1 against 7)
option xtrtol=7
save i(vicoil) v(done) v(rst_n) v(trimsat) v(g_t6) v(g_t5) v(g_t4) v(g_t3) v(g_t2) v(g_t1) v(g_t0)
let vdh = $vd/2
set vdh = $&vdh
stop when v(done) > $vdh
* steps of at most 50 ns: with 100 ns the run at ss_cold, sample 4, stopped
* with "timestep too small" at a clamp diode mid-search, and with a 100 pA
* current tolerance instead the one at ff_cold, sample 4
tran 20n 52u 0 50n
if v(done)[length(v(done)) - 1] > $vd/2
  let tstop = time[length(time) - 1] + done_tail
  set tstop = $&tstop
  delete all
  stop when time > $tstop
  resume
end
delete all
wrdata calib.txt i(vicoil) v(done) v(rst_n) v(trimsat)
* ---- 3. the logic's word, held; settled currents at code 4 and 0 ----
set word = 0
foreach k 6 5 4 3 2 1 0
  let lv = v(g_t$k)[length(v(g_t$k)) - 1]
  if lv > $vd/2
    alter vs$k dc = $vd
    let wn = $word + 2^$k
    set word = $&wn
  end
end
echo "trim_word = $word"
foreach ln t6 t5 t4 t3 t2 t1 t0 cal bal half ck
  alter rl$ln r = 1e12
  alter rs$ln r = 1
end
alter vc2 dc = $vd
destroy all
op
let i4 = i(vicoil)
set s_i4 = $&i4
alter vc2 dc = 0
destroy all
op
let i0 = i(vicoil)
let vsvr = (v(xdut.vsk) - v(xdut.xa.vr))*1e6
echo "vs_vr_code0_uv = $&vsvr"
echo "0 $&i0" > calib_dc.txt
echo "4 $s_i4" >> calib_dc.txt
.endc
