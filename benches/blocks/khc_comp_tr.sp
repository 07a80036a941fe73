* khc_comp unit test: decisions of 1 mV after the auto-zero, held through reset
* Run from the repository root: PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_comp_tr.sp
* The calibration's sequence, one decision every 4 us from 2 us: AZ high
* for 1 us with VG at its stored level, VG stepped 0.5 us after AZ falls,
* CK rising 2 us after AZ falls and falling as the next AZ rises. VG (INP)
* is driven through 10 kohm into 3.5 pF of pass gate, VG0 (INN) through
* 90 kohm into 2 pF. EN rises at 1 us (idle current before it). OUT loads a
* kit inverter.
* Decision k: stored VG - VG0, then its step (mV), expected OUT:
*   1: 0, +1 -> 1   2: 0, -1 -> 0   3: +50, -1 -> 0   4: -50, +1 -> 1
*   5: 0, to VDD -> 1   6: 0, -1 -> 0   7: 0, to 0 V -> 0   8: 0, +1 -> 1
*   9: 0, -1 -> 0
* Cases 3 and 4 store a VG far from VG0, as the OTA's balance can leave it
* at ff_hot, and must still decide on the 1 mV step alone. Prints the decision
* errors (OUT read 0.5 us after each CK rise and again 0.9 us into the next
* AZ), CK to OUT, the kickback into VG and VG0 and the VDD current.
* Corner: tt, 1.2 V, 27 C; for another corner set the .lib lines (mos_ss/mos_ff,
* res_wcs/res_bcs, cap_wcs/cap_bcs), .temp, vdd and vcm (VG0 of that corner).
.param vdd=1.2 vcm=0.265
.temp 27
.include design/khc_comp.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.options method=gear reltol=1e-4
Vdd vdds 0 {vdd}
Rdd vdds vdd 1
Cdd vdd 0 100n
Vg0 g0s 0 {vcm}
Rg0 g0s inn 90k
Cg0 inn 0 2p
Vg gs 0 pwl(0 {vcm} 2u {vcm} 2.001u {vcm} 3.5u {vcm} 3.501u {vcm+1m} 6u
+ {vcm+1m} 6.001u {vcm} 7.5u {vcm} 7.501u {vcm-1m} 10u {vcm-1m} 10.001u
+ {vcm+50m} 11.5u {vcm+50m} 11.501u {vcm+49m} 14u {vcm+49m} 14.001u {vcm-50m}
+ 15.5u {vcm-50m} 15.501u {vcm-49m} 18u {vcm-49m} 18.001u {vcm} 19.5u {vcm}
+ 19.501u {vdd} 22u {vdd} 22.001u {vcm} 23.5u {vcm} 23.501u {vcm-1m} 26u
+ {vcm-1m} 26.001u {vcm} 27.5u {vcm} 27.501u 0 30u 0 30.001u {vcm} 31.5u {vcm}
+ 31.501u {vcm+1m} 34u {vcm+1m} 34.001u {vcm} 35.5u {vcm} 35.501u {vcm-1m})
Rg gs inp 10k
Cg inp 0 3.5p
Vaz azs 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 6u 0 6.001u {vdd} 7u
+ {vdd} 7.001u 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0 14u 0 14.001u {vdd}
+ 15u {vdd} 15.001u 0 18u 0 18.001u {vdd} 19u {vdd} 19.001u 0 22u 0 22.001u
+ {vdd} 23u {vdd} 23.001u 0 26u 0 26.001u {vdd} 27u {vdd} 27.001u 0 30u 0
+ 30.001u {vdd} 31u {vdd} 31.001u 0 34u 0 34.001u {vdd} 35u {vdd} 35.001u 0)
Raz azs azi 1k
Xba az azi vdd 0 sg13g2_buf_1
Ven ens 0 pwl(0 0 1u 0 1.001u {vdd})
Ren ens eni 1k
Xbe en eni vdd 0 sg13g2_buf_1
Vck cks 0 pwl(0 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0 9u 0 9.001u {vdd} 10u
+ {vdd} 10.001u 0 13u 0 13.001u {vdd} 14u {vdd} 14.001u 0 17u 0 17.001u {vdd}
+ 18u {vdd} 18.001u 0 21u 0 21.001u {vdd} 22u {vdd} 22.001u 0 25u 0 25.001u
+ {vdd} 26u {vdd} 26.001u 0 29u 0 29.001u {vdd} 30u {vdd} 30.001u 0 33u 0
+ 33.001u {vdd} 34u {vdd} 34.001u 0 37u 0 37.001u {vdd} 38u {vdd} 38.001u 0)
Rck cks cki 1k
Xbc ck cki vdd 0 sg13g2_buf_1
* 0 V probe: the block's own VDD current
Vic vdd vddc 0
X1 inp inn ck az en out vddc 0 khc_comp
Xld outb out vddc 0 sg13g2_inv_1
.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(ck) v(out) v(gs) v(g0s) i(Vic)
tran 1n 39u 0 2n
let vh = v(vdd)[0]/2
compose expv values 1 0 0 1 1 0 0 1 0
let k = 0
let errors = 0
while k < 9
  let ts = 5.5u + 4u*k
  let th = 6.9u + 4u*k
  meas tran os find v(out) at=$&ts
  meas tran oh find v(out) at=$&th
  if (os gt vh) ne expv[k]
    let errors = errors + 1
  end
  if (oh gt vh) ne expv[k]
    let errors = errors + 1
  end
  let k = k + 1
end
echo "decision_errors = $&errors"
if errors > 0
  echo "Error: wrong decisions"
end

* measure CK to OUT on decision 2 (1 -> 0) and decision 4 (0 -> 1)
meas tran t_dec_fall trig v(ck) val=$&vh td=8.9u rise=1 targ v(out) val=$&vh td=8.9u fall=1
meas tran t_dec_rise trig v(ck) val=$&vh td=16.9u rise=1 targ v(out) val=$&vh td=16.9u rise=1

* measure the kickback over decisions 1-2 (no step of VG0's source)
let dp = v(inp) - v(gs)
let dn = v(inn) - v(g0s)
meas tran kick_vg_max max dp from=4.9u to=5.9u
meas tran kick_vg_min min dp from=4.9u to=5.9u
meas tran kick_vg0_max max dn from=2u to=10u
meas tran kick_vg0_min min dn from=2u to=10u

* measure the block's VDD current (probe Vic, positive = drawn)
meas tran idd_idle avg i(Vic) from=0.2u to=0.95u
meas tran idd_cal avg i(Vic) from=2u to=39u
.endc
.end
