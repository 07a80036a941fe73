* khc_comp unit test: decisions on +-1 mV around VG0 = 0.35 V and with VG at
* either rail, the SR latch holding through reset, decision time, kickback
* into the stated loads, VDD current idle and clocked. Run from the
* repository root; for other corners edit the model section, .temp and vdd.
* Loads: VG (INP) behind 3.5 pF of pass gate, driven through 10 kohm here so
* that it follows the test steps within the low phase; VG0 (INN) behind
* 90 kohm and 2 pF. CK: 1 ns source through a kit buffer, high 500 ns of
* each 1 us from 1 us. OUT loads a kit inverter.
* Cycle k (CK rising at k us), VG - VG0: 1:+1m 2:-1m 3:+1m 4:VG=VDD 5:-1m
* 6:VG=0 7:+1m 8:-1m; VG steps at k+0.76 us (CK low).
.param vdd=1.2 vcm=0.35 rg=10k dv=1m
.temp 27
.include design/khc_comp.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.options method=gear reltol=1e-4
Vdd vdds 0 {vdd}
Rdd vdds vdd 1
Cdd vdd 0 100n
Vg0 g0s 0 {vcm}
Rg0 g0s inn 90k
Cg0 inn 0 2p
Vg gs 0 pwl(0 {vcm+dv} 1.75u {vcm+dv} 1.76u {vcm-dv} 2.75u {vcm-dv} 2.76u {vcm+dv} 3.75u {vcm+dv} 3.76u {vdd} 4.75u {vdd} 4.76u {vcm-dv} 5.75u {vcm-dv} 5.76u 0 6.75u 0 6.76u {vcm+dv} 7.75u {vcm+dv} 7.76u {vcm-dv})
Rg gs inp {rg}
Cg inp 0 3.5p
Vck cks 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
Xbc ck cks vdd 0 sg13g2_buf_1
* 0 V probe: the block's own VDD current
Vic vdd vddc 0
X1 inp inn ck out vddc 0 khc_comp
Xld outb out vddc 0 sg13g2_inv_1
.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(ck) v(out) v(gs) v(g0s) i(Vic)
tran 0.1n 9u 0 1n
let vh = v(vdd)[0]/2
* expected OUT after cycles 1..8: 1 0 1 1 0 0 1 0; read 490 ns after each CK rise
* and again 990 ns after it (held through reset)
let expv = vector(8)
compose expv values 1 0 1 1 0 0 1 0
let k = 0
let errors = 0
while k < 8
 let ts = (k+1)*1u + 0.49u
 let th = (k+1)*1u + 0.99u
 meas tran os find v(out) at=$&ts
 meas tran oh find v(out) at=$&th
 let gs1 = os gt vh
 let gh1 = oh gt vh
 if gs1 ne expv[k]
  let errors = errors + 1
 end
 if gh1 ne expv[k]
  let errors = errors + 1
 end
 let k = k + 1
end
echo "decision_errors = $&errors"
if errors > 0
 echo "Error: wrong decisions"
end
* decision time: CK at VDD/2 to OUT at VDD/2 (cycle 2: 1 -> 0, cycle 3: 0 -> 1;
* counted from 100 ns before each, as OUT's state before cycle 1 is arbitrary)
meas tran t_dec_fall trig v(ck) val=$&vh td=1.9u rise=1 targ v(out) val=$&vh td=1.9u fall=1
meas tran t_dec_rise trig v(ck) val=$&vh td=2.9u rise=1 targ v(out) val=$&vh td=2.9u rise=1
* kickback over cycles 1-3 (inputs constant at +-1 mV, no step in the window)
let dp = v(inp) - v(gs)
let dn = v(inn) - v(g0s)
meas tran kick_vg_max max dp from=0.995u to=1.74u
meas tran kick_vg_min min dp from=0.995u to=1.74u
meas tran kick_vg0_max max dn from=0.995u to=3.74u
meas tran kick_vg0_min min dn from=0.995u to=3.74u
* block VDD (probe Vic, positive = drawn)
meas tran idd_idle avg i(Vic) from=0.2u to=0.95u
meas tran idd_clocked avg i(Vic) from=1u to=9u
.endc
.end
