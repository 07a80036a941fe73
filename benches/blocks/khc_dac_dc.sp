* khc_dac unit test (DC): khc_dac fed by khc_bias (IB_DAC), its current into
* khc_sense's replica M3 as in the IP; codes 255, 1 and 0; full-scale change
* with VR forced from 0 to 20 mV; supply current of the DAC at full scale.
* Run from the repository root: PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_dac_dc.sp
* (with the kit's .spiceinit in the working folder). Corner: tt, 1.2 V, 27 C.
.param vdd=1.2 cb=1 c0=1 vrv=0
.include design/khc_dac.spice
.include design/khc_bias.spice
.include design/khc_sense.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
VDD  vdd  0 {vdd}
VDDD vddd 0 {vdd}
IIB  vdd ibias 10u
RIB  vdd ibias 100meg
XB ibias ib ibo vg0 ok vdd 0 khc_bias
* stand-in for khc_ota's PMOS diode on IB_OTA
XLO ibo ibo vdd vdd sg13_lv_pmos w=50.49u l=8u ng=27
* DAC under test: its own supply VDDD, output through Vam into M3
XD vrm 0 ib d0 d1 d1 d1 d1 d1 d1 d1 vddd 0 khc_dac
Vam vrm vr 0
XS 0 0 0 vr 0 vdd 0 khc_sense
* second DAC and bias at code 255 with VR forced (output resistance)
IIB2 vdd ibias2 10u
RIB2 vdd ibias2 100meg
XB2 ibias2 ib2 ibo2 vg02 ok2 vdd 0 khc_bias
XLO2 ibo2 ibo2 vdd vdd sg13_lv_pmos w=50.49u l=8u ng=27
XD2 vrf 0 ib2 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 khc_dac
VRF vrf 0 {vrv}
Vd0 d0 0 {vdd*c0}
Vd1 d1 0 {vdd*cb}
.control
set num_threads=1
op
let fs_ua = i(Vam)*1e6
let vr_fs_mv = v(vr)*1e3
let idd_fs_ua = -i(VDDD)*1e6
let i_vrf0 = -i(VRF)
set ivrf0 = $&i_vrf0
print fs_ua vr_fs_mv idd_fs_ua
alterparam vrv=0.02
alterparam cb=0
reset
op
let code1_na = i(Vam)*1e9
let i_vrf20 = -i(VRF)
let vr_20mv_ppm = (i_vrf20 - $ivrf0)/$ivrf0*1e6
print code1_na vr_20mv_ppm
alterparam c0=0
reset
op
let code0_na = i(Vam)*1e9
print code0_na
.endc
.end
