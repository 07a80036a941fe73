* khc_dac step 0 -> 255 at 1 us and 255 -> 0 at 11 us into khc_sense's M3,
* the code through kit buffers (sg13g2_buf_1) from one source with 1 ns edges,
* IB from khc_bias. Prints the time from the code edge (source at VDD/2) until
* the current into VR stays within 1/2 LSB (197 nA) of final, the glitch peaks,
* and the net charge of the error in the 200 ns after each edge.
* Corner: tt, 1.2 V, 27 C; for another corner set the .lib lines (mos_ss/mos_ff,
* res_wcs/res_bcs, cap_wcs/cap_bcs), .temp and vdd as in signoff/corners.toml.
* Run from the repository root: PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_dac_tran.sp
.param vdd=1.2
.temp 27
.include design/khc_dac.spice
.include design/khc_bias.spice
.include design/khc_sense.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.options method=gear reltol=1e-4
VDD vdd 0 {vdd}
IIB vdd ibias 10u
RIB vdd ibias 100meg
XB ibias ib ibo vg0 ok vdd 0 khc_bias
XLO ibo ibo vdd vdd sg13_lv_pmos w=50.49u l=8u ng=27
Vcode cs 0 pwl(0 0 1u 0 1.001u {vdd} 11u {vdd} 11.001u 0)
Rcode cs cin 1k
XB0 d0 cin vdd 0 sg13g2_buf_1
XB1 d1 cin vdd 0 sg13g2_buf_1
XB2 d2 cin vdd 0 sg13g2_buf_1
XB3 d3 cin vdd 0 sg13g2_buf_1
XB4 d4 cin vdd 0 sg13g2_buf_1
XB5 d5 cin vdd 0 sg13g2_buf_1
XB6 d6 cin vdd 0 sg13g2_buf_1
XB7 d7 cin vdd 0 sg13g2_buf_1
XD vrm 0 ib d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 khc_dac
Vam vrm vr 0
XS 0 0 0 vr 0 vdd 0 khc_sense
.control
set num_threads=1
save i(Vam) v(vr) v(d7)
tran 1n 20u
let iv = i(Vam)
meas tran ifin find iv at=10.9u
meas tran i0fin find iv at=19.9u
meas tran glitch_rise_max max iv from=1u to=10.9u
meas tran glitch_rise_min min iv from=1u to=10.9u
meas tran glitch_fall_min min iv from=11u to=19.9u
let tol = 0.5*394n
let ehi = iv - ifin
meas tran tl1 when ehi=tol fall=last from=1u to=10.9u
meas tran tl2 when ehi=-tol rise=last from=1u to=10.9u
meas tran tl3 when iv=tol fall=last from=11u to=19.9u
let er = iv - ifin
meas tran q_rise integ er from=0.99u to=1.2u
meas tran q_fall integ iv from=10.99u to=11.2u
let t_settle_rise_ns = (max(tl1,tl2) - 1.0005u)*1e9
let t_settle_fall_ns = (tl3 - 11.0005u)*1e9
let fs_ua = ifin*1e6
let glitch_rise_min_ua = glitch_rise_min*1e6
let glitch_rise_max_ua = glitch_rise_max*1e6
let glitch_fall_min_ua = glitch_fall_min*1e6
let q_rise_pc = q_rise*1e12
let q_fall_pc = q_fall*1e12
print fs_ua t_settle_rise_ns t_settle_fall_ns glitch_rise_min_ua glitch_rise_max_ua glitch_fall_min_ua q_rise_pc q_fall_pc
.endc
.end
