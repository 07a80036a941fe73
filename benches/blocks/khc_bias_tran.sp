* khc_bias start-up: VDD ramps 0 -> vdd in 1 us with IBIAS = 0 (BIAS_OK must
* stay low), then IBIAS steps 0 -> 10 uA at 5 us (1 ns edge). Prints the
* BIAS_OK peak before IBIAS, the BIAS_OK rise after the IBIAS edge, the time
* VG0 enters 5 mV of its final value and the time the DAC's full scale enters
* 0.2 uA (0.2 %) of its final value. IB_DAC loaded by khc_dac at code 255 into
* khc_sense's M3, IB_OTA by a PMOS diode like khc_dac's reference.
* Corner: tt, 1.2 V, 27 C; for another corner set the .lib lines (mos_ss/mos_ff,
* res_wcs/res_bcs, cap_wcs/cap_bcs), .temp and vdd as in signoff/corners.toml.
* Run from the repository root: PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_bias_tran.sp
.param vdd=1.2
.temp 27
.include design/khc_dac.spice
.include design/khc_bias.spice
.include design/khc_sense.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.options method=gear reltol=1e-4
VDD vdd 0 pwl(0 0 1u {vdd})
IIB vdd ibias pwl(0 0 5u 0 5.001u 10u)
RIB vdd ibias 100meg
XB ibias ib ibo vg0 ok vdd 0 khc_bias
XLO ibo ibo vdd vdd sg13_lv_pmos w=50.49u l=8u ng=27
XD vrm 0 ib vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 khc_dac
Vam vrm vr 0
XS 0 0 0 vr 0 vdd 0 khc_sense
.control
set num_threads=1
save v(ok) v(vg0) v(ibias) v(ib) i(Vam) v(vdd)
tran 2n 25u 0 2n uic
let iv = i(Vam)
let vh = v(vdd)[length(v(vdd))-1]/2
meas tran bias_ok_max_before_ibias max v(ok) from=0 to=4.99u
meas tran t_ok when v(ok)=$&vh rise=1 from=5u
meas tran vg0_end find v(vg0) at=24.9u
meas tran ifs_end find iv at=24.9u
let ev = v(vg0) - vg0_end
meas tran t_vg0 when ev=-0.005 rise=last from=5u
let ei = iv - ifs_end
meas tran t_ifs when ei=-0.2u rise=last from=5u
let bias_ok_delay_us = (t_ok - 5.0005u)*1e6
let vg0_settle_us = (t_vg0 - 5.0005u)*1e6
let fs_settle_us = (t_ifs - 5.0005u)*1e6
let vg0_final_mv = vg0_end*1e3
let fs_final_ua = ifs_end*1e6
print bias_ok_max_before_ibias bias_ok_delay_us vg0_settle_us fs_settle_us vg0_final_mv fs_final_ua
.endc
.end
