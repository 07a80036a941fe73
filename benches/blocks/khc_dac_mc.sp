* khc_dac + khc_bias mismatch (mos_tt_mismatch, 27 C, 1.2 V), 60 samples with
* fixed seeds 11..70: full scale against IBIAS, IB_DAC against IBIAS, full
* scale against IB_DAC, the unit (code 1) and bit 7 (code 128). Each sample
* sets its seed again before each of its three operating points, so all
* three see the same draw. Prints the sample sigma (n - 1) over the mean, in %.
* Run from the repository root: PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_dac_mc.sp
.param vdd=1.2 cb=1 c0=1 c7=1
.temp 27
.include design/khc_dac.spice
.include design/khc_bias.spice
.include design/khc_sense.spice
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
VDD vdd 0 {vdd}
IIB vdd ibias 10u
RIB vdd ibias 100meg
XB ibias ibm ibo vg0 ok vdd 0 khc_bias
XLO ibo ibo vdd vdd sg13_lv_pmos w=50.49u l=8u ng=27
Vib ib ibm 0
XD vrm 0 ib d0 d1 d1 d1 d1 d1 d1 d7 vdd 0 khc_dac
Vam vrm vr 0
XS 0 0 0 vr 0 vdd 0 khc_sense
Vd0 d0 0 {vdd*c0}
Vd1 d1 0 {vdd*cb}
Vd7 d7 0 {vdd*c7}
.control
set num_threads=1
let nmc = 60
let fs = vector(nmc)
let ibr = vector(nmc)
let u0 = vector(nmc)
let b7 = vector(nmc)
let k = 0
while k < nmc
  let sd = k + 11
  setseed $&sd
  alterparam cb=1
  alterparam c0=1
  alterparam c7=1
  reset
  op
  let fs[k] = i(Vam)
  let ibr[k] = i(Vib)
  setseed $&sd
  alterparam cb=0
  alterparam c7=0
  reset
  op
  let u0[k] = i(Vam)
  setseed $&sd
  alterparam c0=0
  alterparam c7=1
  reset
  op
  let b7[k] = i(Vam)
  let k = k + 1
end
let fsr = fs/10u
let ibrr = ibr/10u
let dacr = fs/ibr
let fs_over_ibias_mean = mean(fsr)
let ib_dac_over_ibias_mean = mean(ibrr)
let unit_mean_na = mean(u0)*1e9
let sigma_fs_over_ibias_pct = stddev(fsr)/mean(fsr)*100
let sigma_ib_dac_over_ibias_pct = stddev(ibrr)/mean(ibrr)*100
let sigma_fs_over_ib_dac_pct = stddev(dacr)/mean(dacr)*100
let sigma_unit_pct = stddev(u0)/mean(u0)*100
let sigma_bit7_pct = stddev(b7)/mean(b7)*100
print fs_over_ibias_mean ib_dac_over_ibias_mean unit_mean_na
print sigma_fs_over_ibias_pct sigma_ib_dac_over_ibias_pct sigma_fs_over_ib_dac_pct sigma_unit_pct sigma_bit7_pct
.endc
.end
