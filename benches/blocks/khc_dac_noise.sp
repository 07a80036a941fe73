* khc_dac noise at code 255: current into VR (khc_sense's M3 as load),
* integrated 1 Hz - 30 kHz. Copy A: IB from an ideal 10 uA sink (the DAC
* alone); copy B: IB from khc_bias. The current is read through a 1 V/A
* current-controlled source of the test deck.
* Corner: tt, 1.2 V, 27 C; for another corner set the .lib lines (mos_ss/mos_ff,
* res_wcs/res_bcs, cap_wcs/cap_bcs), .temp and vdd as in signoff/corners.toml.
* Run from the repository root: PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_dac_noise.sp
.param vdd=1.2
.temp 27
.include design/khc_dac.spice
.include design/khc_bias.spice
.include design/khc_sense.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
VDD vdd 0 {vdd}
* A: ideal sink
IBA iba 0 dc 10u ac 1
XDA vra 0 iba vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 khc_dac
VamA vra vrla 0
XSA 0 0 0 vrla 0 vdd 0 khc_sense
HA na 0 VamA 1
* B: from khc_bias
IIB vdd ibias dc 10u ac 1
RIB vdd ibias 100meg
XB ibias ibb ibo vg0 ok vdd 0 khc_bias
XLO ibo ibo vdd vdd sg13_lv_pmos w=50.49u l=8u ng=27
XDB vrb 0 ibb vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 khc_dac
VamB vrb vrlb 0
XSB 0 0 0 vrlb 0 vdd 0 khc_sense
HB nb 0 VamB 1
.control
set num_threads=1
op
let fs_a_ua = i(VamA)*1e6
let fs_b_ua = i(VamB)*1e6
print fs_a_ua fs_b_ua
set fsb = $&fs_b_ua
noise v(na) IBA dec 20 1 30k
setplot noise2
let inoise_ideal_ib_na = onoise_total*1e9
print inoise_ideal_ib_na
noise v(nb) IIB dec 20 1 30k
setplot noise4
let inoise_khc_bias_na = onoise_total*1e9
let inoise_khc_bias_ppm_fs = onoise_total/$fsb*1e12
print inoise_khc_bias_na inoise_khc_bias_ppm_fs
.endc
.end
