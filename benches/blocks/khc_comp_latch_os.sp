* khc_comp_latch offset alone, inputs from ideal sources
* Run from the repository root: PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_comp_latch_os.sp
* mos_tt_mismatch, 1.2 V, 27 C, 20 samples with fixed seeds 1..20. SP and SM
* sit at vcm +- dv/2 (vcm near VB of that corner), VBP comes from a
* 2 uA diode like the preamplifier's bias, CK rises at 50 ns and OUT is read
* at 69 ns. For each sample a binary search of dv over +-50 mV, 14
* decisions, with the seed set again before each decision. Prints each
* offset, their mean and sample sigma (n - 1). Divided by the
* preamplifier's gain, this is most of what khc_comp_os.sp leaves after the
* auto-zero.
* Corner: tt; for another corner set the .lib lines (mos_ss_mismatch or
* mos_ff_mismatch, res_wcs/res_bcs, cap_wcs/cap_bcs), .temp, vdd and vcm.
.param vdd=1.2 vcm=0.336 dv=0
.temp 27
.include design/khc_comp.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vp sp 0 {vcm+dv/2}
Vm sm 0 {vcm-dv/2}
Xbd vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u
Ibd vbp 0 2u
Vck cks 0 pwl(0 0 50n 0 50.1n {vdd})
Rck cks cki 1k
Xbc ck cki vdd 0 sg13g2_buf_1
X1 sp sm ck vbp out vdd 0 khc_comp_latch
Xld outb out vdd 0 sg13g2_inv_1
.control
set num_threads=1
set nmc = 20
set s1 = 0
set s2 = 0
set sd = 1
set nvoid = 0
while $sd <= $nmc

  * find the decision threshold of dv
  set lo = -0.05
  set hi = 0.05
  repeat 14
    let mid = ($lo + $hi)/2
    alterparam dv = $&mid
    setseed $sd
    reset
    save v(out)
    tran 0.1n 70n 0 0.2n

    * run a transient that stopped early again with a finer step
    let tlast = time[length(time) - 1]
    if tlast < 69.5e-9
      echo "seed $sd dv = $&mid: transient stopped early, run again with 0.1 ns steps"
      destroy all
      setseed $sd
      reset
      save v(out)
      tran 0.1n 70n 0 0.1n
    end

    * a transient that stopped again voids the sample's figures
    let tlast = time[length(time) - 1]
    if tlast < 69.5e-9
      echo "Error: seed $sd dv = $&mid: transient stopped again, decision void"
      let nv = $nvoid + 1
      set nvoid = $&nv
    end
    meas tran o find v(out) at=69n
    if o > 0.5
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
  echo "seed $sd latch_offset_mv = $&ov"
  let sn = $sd + 1
  set sd = $&sn
end
let latch_offset_mean_mv = $s1/$nmc
let latch_offset_sigma_mv = sqrt(($s2 - $nmc*latch_offset_mean_mv^2)/($nmc - 1))
if $nvoid > 0
  echo "Error: $nvoid decisions void, no offset printed"
else
  print latch_offset_mean_mv latch_offset_sigma_mv
end
.endc
.end
