khc_ota unit test: the offset-trim law, input-referred, OUT at the VG0 level (tt)
* Run from the repository root (with the kit's .spiceinit there):
*   PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_ota_trim.sp
* Huge-L servo from OUT to INN (test deck only) holds OUT = 0.26 V; the
* balance V(INN) - V(INP) is read for each trim word; the correction of a
* word is its change from the all-zero word (positive = lowers OUT).
* Prints the LSB (T6 = 1, T0 alone), each magnitude bit alone in LSB, M = 63
* with T6 = 1 and 0, and the half cell (HALF = 1 added to M = 1) in LSB.
* Corner: tt, 1.2 V, 27 C; for another corner set the .lib lines (mos_ss/mos_ff,
* res_wcs/res_bcs, cap_wcs/cap_bcs), .temp and vdd as in signoff/corners.toml.
.param vdd=1.2 b6=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0 bh=0
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include design/khc_ota.spice
Vdd vdd 0 {vdd}
Ib ib 0 10u
Rib ib 0 100meg
Vinp inp 0 dc 0
Vsh out n1 0.26
Lsv n1 inn 1e6
Csv inn 0 1
Cl out 0 3.5p
Vz z 0 0
Vhalf half 0 {vdd*bh}
V6 t6 0 {vdd*b6}
V5 t5 0 {vdd*b5}
V4 t4 0 {vdd*b4}
V3 t3 0 {vdd*b3}
V2 t2 0 {vdd*b2}
V1 t1 0 {vdd*b1}
V0 t0 0 {vdd*b0}
XO inp inn out ib z z half t6 t5 t4 t3 t2 t1 t0 0 vg0 vdd 0 khc_ota
* VG0 as khc_bias makes it: an 18/0.13 um NMOS diode at one DAC unit
Ig0 vdd vg0 394n
XG0 vg0 vg0 0 0 sg13_lv_nmos w=18u l=0.13u ng=4
.control
set num_threads=1
* all-zero word
op
let out_v = v(out)
print out_v
let dv = v(inn)-v(inp)
set dz = $&dv
* T6 = 1, T0 alone: the LSB
alterparam b6=1
alterparam b0=1
reset
op
let corr = $dz - ( v(inn) - v(inp) )
set lsb = $&corr
let trim_lsb_uv = corr*1e6
print trim_lsb_uv
alterparam b0=0
* each other magnitude bit alone, in LSB
foreach i 1 2 3 4 5
alterparam b$i=1
reset
op
let bit_in_lsb = ( $dz - ( v(inn) - v(inp) ) ) / $lsb
echo "trim_bit$i = $&bit_in_lsb"
alterparam b$i=0
end
* M = 63 with T6 = 1, then T6 = 0
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
reset
op
let trim_m63_t6_1_mv = ( $dz - ( v(inn) - v(inp) ) )*1e3
print trim_m63_t6_1_mv
alterparam b6=0
reset
op
let trim_m63_t6_0_mv = ( $dz - ( v(inn) - v(inp) ) )*1e3
print trim_m63_t6_0_mv
* half cell: M = 1, T6 = 1, HALF 0 -> 1, in LSB (the law says -0.5)
alterparam b6=1
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=0
reset
op
let c1 = v(inn) - v(inp)
set sc1 = $&c1
alterparam bh=1
reset
op
let half_in_lsb = ( $sc1 - ( v(inn) - v(inp) ) ) / $lsb
print half_in_lsb
.endc
.end
