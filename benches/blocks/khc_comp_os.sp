* khc_comp offset under mismatch, auto-zeroed as in the calibration
* Run from the repository root: PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_comp_os.sp
* mos_tt_mismatch, 1.2 V, 27 C, 20 samples with fixed seeds 1..20, VG0 (INN)
* = 0.35 V behind 90 kohm and 2 pF, VG (INP) behind 10 kohm and 3.5 pF. Each
* decision: AZ high until 1 us with INP = INN, INP stepped by dv at 1.5 us
* (1 ns edge), CK rising at 3 us, OUT read at 3.4 us. For each sample a
* binary search of dv over +-4 mV, 12 decisions; the seed is set again
* before each decision so that every decision of a sample sees the same
* draw. Prints each offset, their mean, sample sigma (n - 1) and the largest
* magnitude, and the preamplifier's own offset (VG - VG0 that balances its
* outputs, an operating point), which the auto-zero removes.
.param vdd=1.2 vcm=0.35 dv=0 vp=0
.temp 27
.include design/khc_comp.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.options method=gear reltol=1e-4
Vdd vdds 0 {vdd}
Rdd vdds vdd 1
Cdd vdd 0 100n
Vg0 g0s 0 {vcm}
Rg0 g0s inn 90k
Cg0 inn 0 2p
Vg gs 0 dc {vcm+vp} pwl(0 {vcm} 1.5u {vcm} 1.501u {vcm+dv})
Rg gs inp 10k
Cg inp 0 3.5p
Vaz azs 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Raz azs azi 1k
Xba az azi vdd 0 sg13g2_buf_1
Ven ens 0 {vdd}
Ren ens en 1k
Vck cks 0 pwl(0 0 3u 0 3.001u {vdd})
Rck cks cki 1k
Xbc ck cki vdd 0 sg13g2_buf_1
X1 inp inn ck az en out vdd 0 khc_comp
Xld outb out vdd 0 sg13g2_inv_1
.control
set num_threads=1
set nmc = 20
* sums for the statistics, kept in variables across `destroy all`
set s1 = 0
set s2 = 0
set p1 = 0
set p2 = 0
set worst = 0
set sd = 1
set nvoid = 0
while $sd <= $nmc

  * find the preamplifier's own offset: outputs balanced (no auto-zero)
  set lo = -0.03
  set hi = 0.03
  repeat 14
    let mid = ($lo + $hi)/2
    alterparam vp = $&mid
    setseed $sd
    reset
    op
    if v(x1.op) > v(x1.om)
      set hi = $&mid
    else
      set lo = $&mid
    end
    destroy all
  end
  let pv = 1000*($lo + $hi)/2
  let a = $p1 + pv
  let b = $p2 + pv^2
  set p1 = $&a
  set p2 = $&b
  alterparam vp = 0

  * find the decision threshold of dv after the auto-zero
  set lo = -0.004
  set hi = 0.004
  repeat 12
    let mid = ($lo + $hi)/2
    alterparam dv = $&mid
    setseed $sd
    reset
    save v(out)
    tran 1n 3.4u 0 2n

    * run a transient that stopped early again with a finer step
    let tlast = time[length(time) - 1]
    if tlast < 3.39e-6
      echo "seed $sd dv = $&mid: transient stopped early, run again with 1 ns steps"
      destroy all
      setseed $sd
      reset
      save v(out)
      tran 1n 3.4u 0 1n
    end

    * a transient that stopped again voids the sample's figures
    let tlast = time[length(time) - 1]
    if tlast < 3.39e-6
      echo "Error: seed $sd dv = $&mid: transient stopped again, decision void"
      let nv = $nvoid + 1
      set nvoid = $&nv
    end
    meas tran o find v(out) at=3.39u
    if o > 0.6
      set hi = $&mid
    else
      set lo = $&mid
    end
    destroy all
  end
  let ov = 1000*($lo + $hi)/2
  let a = $s1 + ov
  let b = $s2 + ov^2
  set s1 = $&a
  set s2 = $&b
  if abs(ov) > $worst
    let w = abs(ov)
    set worst = $&w
  end
  echo "seed $sd offset_mv = $&ov preamp_offset_mv = $&pv"
  let sn = $sd + 1
  set sd = $&sn
end
let offset_mean_mv = $s1/$nmc
let offset_sigma_mv = sqrt(($s2 - $nmc*offset_mean_mv^2)/($nmc - 1))
let offset_worst_mv = $worst
let preamp_mean = $p1/$nmc
let preamp_sigma_mv = sqrt(($p2 - $nmc*preamp_mean^2)/($nmc - 1))
if $nvoid > 0
  echo "Error: $nvoid decisions void, no offset printed"
else
  print offset_mean_mv offset_sigma_mv offset_worst_mv preamp_sigma_mv
end
.endc
.end
