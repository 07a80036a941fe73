* khc_comp input offset under mismatch (mos_tt_mismatch, 1.2 V, 27 C), 20
* samples with fixed seeds 1..20, VG0 (INN) = 0.35 V. For each sample a binary
* search of V(INP) - V(INN) over +-60 mV, 10 decisions (one CK rise each, OUT
* read 390 ns after it); the seed is set again before each decision so that
* every decision of a sample sees the same draw. Prints each offset, their
* mean, sample sigma (n - 1) and the largest magnitude.
* Run from the repository root: PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_comp_os.sp
.param vdd=1.2 vcm=0.35 dv=0
.temp 27
.include design/khc_comp.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt_mismatch
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vg0 inn 0 {vcm}
Vg inp 0 {vcm+dv}
Vck cks 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
Xbc ck cks vdd 0 sg13g2_buf_1
X1 inp inn ck out vdd 0 khc_comp
Xld outb out vdd 0 sg13g2_inv_1
.control
set num_threads=1
save v(out)
let nmc = 20
let osv = vector(nmc)
let k = 0
while k < nmc
 let sd = k + 1
 let lo = -0.06
 let hi = 0.06
 let n = 0
 while n < 10
  let mid = (lo+hi)/2
  alterparam dv = $&mid
  setseed $&sd
  reset
  tran 0.2n 1.4u 0 2n
  meas tran o find v(out) at=1.39u
  if o > 0.6
   let hi = mid
  else
   let lo = mid
  end
  let n = n + 1
 end
 let ov = 1000*(lo+hi)/2
 let osv[k] = ov
 echo "offset_mv_seed_$&sd = $&ov"
 let k = k + 1
end
let offset_mean_mv = mean(osv)
let offset_sigma_mv = stddev(osv)
let offset_worst_mv = vecmax(abs(osv))
print offset_mean_mv offset_sigma_mv offset_worst_mv
.endc
.end
