sweep -- coil current at every code, one DC sweep after trim (SIGN = 0)
* Rows: code_sweep_dnl (worst |DNL| over the steps from code 1 to 255,
* <= 0.5 LSB), gain_typical (|I(255)/(255 x 78.43 uA) - 1| <= 2 %).
* After the trim search on the same sample, one DC sweep of the code from
* 255 down to 0 in steps of 1/8 code, so that every point starts from the
* one before. benches/meas/post.py reads the whole codes only; code 0, the
* last point, is printed as such (i_code0_ua).
* Bridge supply: the corner's.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 0

* Vcode's voltage is the code; between two whole codes it walks the DAC
* from one state to the next. Newton fails on a single step that turns a
* DAC bit on: the steering switch's first iterates push the unit's current
* into VR, and the loop's 86 dB turn that into a pass gate far off the
* rails (every step that turned a bit on fell back on gmin stepping from
* zero, 40 minutes a corner). So between whole codes bench-side helpers
* hold the DAC's switch gates GRk and GKk with 10 mS each (a driver's
* few hundred uA then moves a held gate by tens of mV): the CODE pins
* change while the helpers hold the old state, then the gates walk to the
* new state make-before-break (the switch that turns on moves first), and
* the helpers let go. hlp() is exactly 0 at whole codes, so the points
* read are the circuit's own; GR and GK follow D there (GR = not D).
* ph runs from 0 at the upper code to 1 at the lower:
*   0 -0.25      helpers ramp in, old state
*   0.28         CODE pins switch
*   0.31-0.50    the switch that turns on moves
*   0.50-0.69    the switch that turns off moves
*   0.75-1       helpers ramp out, new state
Vcode code_v 0 255
Rcode code_v 0 1meg
.func bit(c, w) {floor(c/w) - 2*floor(c/(2*w))}
.func ph(c) {1 - (c - floor(c))}
.func ramp(p, a, b) {max(0, min(1, (p - a)/(b - a)))}
.func hlp(c) {min(1, min(ph(c)/0.25, (1 - ph(c))/0.25))}
.func bhi(c, w) {bit(floor(c) + 1, w)}
.func blo(c, w) {bit(floor(c), w)}
.func pin(c, w) {bhi(c, w) + (blo(c, w) - bhi(c, w))*u(ph(c) - 0.28)}
.func ton(c, w) {(1 - bhi(c, w))*blo(c, w)}
.func toff(c, w) {bhi(c, w)*(1 - blo(c, w))}
.func grl(c, w) {(1 - bhi(c, w)) + (bhi(c, w) - blo(c, w))*(ton(c, w)*ramp(ph(c), 0.3125, 0.5) + (1 - ton(c, w))*ramp(ph(c), 0.5, 0.6875))}
.func gkl(c, w) {bhi(c, w) + (blo(c, w) - bhi(c, w))*(toff(c, w)*ramp(ph(c), 0.3125, 0.5) + (1 - toff(c, w))*ramp(ph(c), 0.5, 0.6875))}
* square the gate targets: a switch's source sits near 0.45 V, so its gate
* matters below that; linear thirds of 1.08 V took MK0 from fully on to
* nearly off in one step, which fell back at ss_cold
.func grt(c, w) {grl(c, w)*grl(c, w)}
.func gkt(c, w) {gkl(c, w)*gkl(c, w)}

* code pins and switch-gate helpers, bit k
Bb0 d_c0 0 V = {vdd}*pin(v(code_v), 1)
Bgr0 xdut.xa.xdac.gr0 0 I = 10m*hlp(v(code_v))*(v(xdut.xa.xdac.gr0) - {vdd}*grt(v(code_v), 1))
Bgk0 xdut.xa.xdac.gk0 0 I = 10m*hlp(v(code_v))*(v(xdut.xa.xdac.gk0) - {vdd}*gkt(v(code_v), 1))
Bb1 d_c1 0 V = {vdd}*pin(v(code_v), 2)
Bgr1 xdut.xa.xdac.gr1 0 I = 10m*hlp(v(code_v))*(v(xdut.xa.xdac.gr1) - {vdd}*grt(v(code_v), 2))
Bgk1 xdut.xa.xdac.gk1 0 I = 10m*hlp(v(code_v))*(v(xdut.xa.xdac.gk1) - {vdd}*gkt(v(code_v), 2))
Bb2 d_c2 0 V = {vdd}*pin(v(code_v), 4)
Bgr2 xdut.xa.xdac.gr2 0 I = 10m*hlp(v(code_v))*(v(xdut.xa.xdac.gr2) - {vdd}*grt(v(code_v), 4))
Bgk2 xdut.xa.xdac.gk2 0 I = 10m*hlp(v(code_v))*(v(xdut.xa.xdac.gk2) - {vdd}*gkt(v(code_v), 4))
Bb3 d_c3 0 V = {vdd}*pin(v(code_v), 8)
Bgr3 xdut.xa.xdac.gr3 0 I = 10m*hlp(v(code_v))*(v(xdut.xa.xdac.gr3) - {vdd}*grt(v(code_v), 8))
Bgk3 xdut.xa.xdac.gk3 0 I = 10m*hlp(v(code_v))*(v(xdut.xa.xdac.gk3) - {vdd}*gkt(v(code_v), 8))
Bb4 d_c4 0 V = {vdd}*pin(v(code_v), 16)
Bgr4 xdut.xa.xdac.gr4 0 I = 10m*hlp(v(code_v))*(v(xdut.xa.xdac.gr4) - {vdd}*grt(v(code_v), 16))
Bgk4 xdut.xa.xdac.gk4 0 I = 10m*hlp(v(code_v))*(v(xdut.xa.xdac.gk4) - {vdd}*gkt(v(code_v), 16))
Bb5 d_c5 0 V = {vdd}*pin(v(code_v), 32)
Bgr5 xdut.xa.xdac.gr5 0 I = 10m*hlp(v(code_v))*(v(xdut.xa.xdac.gr5) - {vdd}*grt(v(code_v), 32))
Bgk5 xdut.xa.xdac.gk5 0 I = 10m*hlp(v(code_v))*(v(xdut.xa.xdac.gk5) - {vdd}*gkt(v(code_v), 32))
Bb6 d_c6 0 V = {vdd}*pin(v(code_v), 64)
Bgr6 xdut.xa.xdac.gr6 0 I = 10m*hlp(v(code_v))*(v(xdut.xa.xdac.gr6) - {vdd}*grt(v(code_v), 64))
Bgk6 xdut.xa.xdac.gk6 0 I = 10m*hlp(v(code_v))*(v(xdut.xa.xdac.gk6) - {vdd}*gkt(v(code_v), 64))
Bb7 d_c7 0 V = {vdd}*pin(v(code_v), 128)
Bgr7 xdut.xa.xdac.gr7 0 I = 10m*hlp(v(code_v))*(v(xdut.xa.xdac.gr7) - {vdd}*grt(v(code_v), 128))
Bgk7 xdut.xa.xdac.gk7 0 I = 10m*hlp(v(code_v))*(v(xdut.xa.xdac.gk7) - {vdd}*gkt(v(code_v), 128))

.options method=gear reltol=1e-4
.include $ROOT/benches/trim_search.inc
.control
* ngspice starts the sweep's first point from the last operating point it
* solved, the trim search's (CAL and BAL high, the DAC at zero, the bridge
* freewheeling). From there Newton found no point at code 255 at ss_cold,
* through every fallback (trouble at a clamp diode of the bridge). `reset`
* re-reads the circuit, so the first point starts from ngspice's own
* initial guess; it also undoes the search's alters, so the trim word is
* set again from $trim_word, and the search's 1 pS shunts with it.
reset
option gshunt=1e-12
let tw = $trim_word
foreach tsk 6 5 4 3 2 1 0
  let tb = floor(tw/2^$tsk) - 2*floor(tw/2^($tsk + 1))
  if tb > 0.5
    alter vt$tsk dc = $vd
  end
end
destroy all
dc vcode 255 0 -0.125
set wr_singlescale
wrdata sweep.txt i(vicoil) v(xdut.xa.vg)
.endc
.end
