* khc_bias unit test (DC): IB_DAC and IB_OTA into PMOS diode loads like
* khc_dac's reference, VG0, khc_bias's own supply current, and the BIAS_OK
* threshold from a sweep of IBIAS (0 -> 10 uA); a second copy with IB_DAC
* forced from 0.4 to 0.8 V (output compliance). Corner: tt, 1.2 V, 27 C;
* for another corner set the .lib lines (mos_ss/mos_ff, res_wcs/res_bcs,
* cap_wcs/cap_bcs), .temp and vdd as in signoff/corners.toml.
* Run from the repository root: PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_bias_dc.sp
.param vdd=1.2
.include design/khc_bias.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
VDD  vdd  0 {vdd}
VDDB vddb 0 {vdd}
IIB  vdd ibias 10u
RIB  vdd ibias 100meg
XB ibias ibd ibo vg0 ok vddb 0 khc_bias
VAD vdd ad 0
XLD ibd ibd ad vdd sg13_lv_pmos w=50.49u l=8u ng=27
VAO vdd ao 0
XLO ibo ibo ao vdd sg13_lv_pmos w=50.49u l=8u ng=27
* copy with IB_DAC forced
IIB2 vdd ibias2 10u
RIB2 vdd ibias2 100meg
XB2 ibias2 ibd2 ibo2 vg02 ok2 vdd 0 khc_bias
XLO2 ibo2 ibo2 vdd vdd sg13_lv_pmos w=50.49u l=8u ng=27
VD2 ibd2 0 0.6
.control
set num_threads=1
op
let ib_dac_ua = i(VAD)*1e6
let ib_ota_ua = i(VAO)*1e6
let vg0_mv = v(vg0)*1e3
let idd_bias_ua = -i(VDDB)*1e6
let bias_ok_v = v(ok)
let mg0_na = @n.xb.xmg0.nsg13_lv_nmos[ids]*1e9
let ib_dac_ratio = i(VAD)/10u
* shares of the own VDD current: PMOS reference MP0, VG0 branch MP2, R (MN4)
let i_mp0_ua = abs(@n.xb.xmp0.nsg13_lv_pmos[ids])*1e6
let i_mp2_ua = abs(@n.xb.xmp2.nsg13_lv_pmos[ids])*1e6
let i_r_ua = abs(@n.xb.xmn4.nsg13_lv_nmos[ids])*1e6
print ib_dac_ua ib_ota_ua ib_dac_ratio vg0_mv mg0_na idd_bias_ua bias_ok_v
print i_mp0_ua i_mp2_ua i_r_ua
* IB_DAC against its load voltage, error in % of IBIAS
dc VD2 0.4 0.8 0.05
let err_pct = (-i(VD2)/10u - 1)*100
meas dc ib_err_pct_at_0v40 find err_pct at=0.4
meas dc ib_err_pct_at_0v45 find err_pct at=0.45
meas dc ib_err_pct_at_0v60 find err_pct at=0.6
meas dc ib_err_pct_at_0v80 find err_pct at=0.8
dc IIB 0 10u 0.05u
meas dc ith_ok when v(ok)=0.6 rise=1
let bias_ok_at_ibias0_v = v(ok)[0]
let ith_ok_ua = ith_ok*1e6
print bias_ok_at_ibias0_v ith_ok_ua
.endc
.end
