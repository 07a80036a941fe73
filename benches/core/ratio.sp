ratio -- khc_core alone at full scale: coil-side current against the replica current
* The core is driven as the regulator drives it at code 255: VR takes the
* DAC's full-scale current through the DAC's output resistance, FOOT is fed
* from the bridge supply through the bond wire, the two bridge switches and
* the coil, IB is sunk by 10 uA, CAL, BAL, HALF and the trim word are low.
* The level above the core joins the VS tap (VSD) to INN and takes the
* source star (SSTAR) to the ground pad through the 20 mA bus. Prints the
* ratio N of the coil current to the current into VR and its error against
* 200.
.param ibias=10u idac=100.5u

* supplies
Vdd   vdd_s 0 {vdd}
Rdd   vdd_s vdd 1
Cdd   vdd 0 100n
Vbr   vbr_s 0 {vbr}
Rbrs  vbr_s vbr_n 10m
Lbw_b vbr_n vbr_m 1n
Rbw_b vbr_m vbr 25m

* coil path: two bridge switches (0.22 ohm each) and the coil
.include $ROOT/benches/coil.spice
Rsw_h vbr coil_a 0.22
Vicoil coil_a coil_p 0
Xcoil coil_p coil_b coil
Rsw_l coil_b foot 0.22

* ground pad: the star leaves through the 20 mA bus and a bond wire
Rbus  sstar gnd_m 5m
Lbw_s gnd_m 0 1n

* DAC full-scale current into VR (the DAC's output resistance in parallel)
Vdac  vdac_s 0 {vdd}
Idac  vdac_s vr_s {idac}
Rdac  vr_s 0 20meg
Vir   vr_s vr 0

* OTA bias sink and the comparator reference
Vib   vib_s 0 0
Ib    ib vib_s {ibias}
Rib   ib vib_s 100meg
Vg0   vg0_s 0 0.26
Rg0   vg0_s vg0 10k

* digital inputs, all low through 1 kohm
Vlow  d_low 0 0
Rcal  d_low cal 1k
Rbal  d_low bal 1k
Rhalf d_low half 1k
Rt6   d_low t6 1k
Rt5   d_low t5 1k
Rt4   d_low t4 1k
Rt3   d_low t3 1k
Rt2   d_low t2 1k
Rt1   d_low t1 1k
Rt0   d_low t0 1k

Xcore foot vg vs vr sstar vs ib cal bal half
+ t6 t5 t4 t3 t2 t1 t0 vg0 vdd 0 khc_core

* KLU: with the sparse default the operating point of the rc-extracted core
* needs gmin stepping and 11 minutes; KLU gives the same figure in 12 s.
* The deck runs no .noise, which KLU would break.
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
destroy all
op
let icoil = i(vicoil)
let iref = i(vir)
let n = icoil/iref
let err = (n/200 - 1)*100
let icm = icoil*1e3
let vsm = v(vs)*1e3
let vrm = v(vr)*1e3
echo "ratio_icoil_ma = $&icm"
echo "ratio_n = $&n"
echo "ratio_err_pct = $&err"
echo "ratio_vs_mv = $&vsm"
echo "ratio_vr_mv = $&vrm"
.endc
.end
