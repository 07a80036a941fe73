* khc_bias unit test (DC): IB_DAC and IB_OTA into PMOS diode loads like
* khc_dac's reference, VG0, khc_bias's own supply current, and the BIAS_OK
* threshold from a sweep of IBIAS (0 -> 10 uA). Corner: tt, 1.2 V, 27 C.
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
.control
set num_threads=1
op
let ib_dac_ua = i(VAD)*1e6
let ib_ota_ua = i(VAO)*1e6
let vg0_mv = v(vg0)*1e3
let idd_bias_ua = -i(VDDB)*1e6
let bias_ok_v = v(ok)
print ib_dac_ua ib_ota_ua vg0_mv idd_bias_ua bias_ok_v
dc IIB 0 10u 0.05u
meas dc ith_ok_ua when v(ok)=0.6 rise=1
let ok_at0 = v(ok)[0]
print ok_at0
let ith = ith_ok_ua*1e6
print ith
.endc
.end
