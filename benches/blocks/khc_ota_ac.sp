khc_ota unit test: op, open-loop A0 and GBW, input noise, trim LSB (tt)
* Run from the repository root (with the kit's .spiceinit there):
*   PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_ota_ac.sp
* Open loop at DC through a huge-L servo from OUT to INN (test deck only);
* Vsh sets the output level (OUT = INP + Vsh + offset); 3.5 pF = pass gate.
* idd_ua is the block's own VDD current (run mode, incl. the IB diode).
* Corner: tt, 1.2 V, 27 C; for another corner set the .lib lines (mos_ss/mos_ff,
* res_wcs/res_bcs, cap_wcs/cap_bcs), .temp and vdd as in signoff/corners.toml.
.param vdd=1.2
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include design/khc_ota.spice
Vdd vdd 0 {vdd}
Vdg vdg 0 {vdd}
Ib ib 0 10u
Rib ib 0 100meg
Vinp inp 0 dc 10m ac 1
Vsh out n1 0.6
Lsv n1 inn 1e6
Csv inn 0 1
Cl out 0 3.5p
Vcal cal 0 0
Vbal bal 0 0
Vhalf half 0 0
V6 t6 0 0
V5 t5 0 0
V4 t4 0 0
V3 t3 0 0
V2 t2 0 0
V1 t1 0 0
V0 t0 0 0
XO inp inn out ib cal bal half t6 t5 t4 t3 t2 t1 t0 0 vg0 vdd 0 khc_ota
* VG0 as khc_bias makes it: an 18/0.13 um NMOS diode at one DAC unit
Ig0 vdg vg0 394n
XG0 vg0 vg0 0 0 sg13_lv_nmos w=18u l=0.13u ng=4
.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
let gm2_ms = @n.xo.xmd.nsg13_lv_nmos[gm]*1e3
let id2_ua = @n.xo.xmd.nsg13_lv_nmos[ids]*1e6
let out_v = v(out)
let vg0r_v = v(xo.vg0r)
* limiter output follower XLO, idle (gate LE at 0 V)
let ilo_idle_a = @n.xo.xlo.nsg13_lv_nmos[ids]
let le_idle_v = v(xo.le)
let vsd_mp1_v = v(vdd) - v(xo.p1)
let gm1_us = @n.xo.xm1.nsg13_lv_pmos[gm]*1e6
print idd_ua gm2_ms id2_ua out_v vg0r_v ilo_idle_a le_idle_v vsd_mp1_v gm1_us
ac dec 20 0.01 100meg
let a=db(v(out)/v(inp))
let ph=180/pi*cph(v(out)/v(inp))
meas ac a0_db find a at=0.1
meas ac gbw_hz when a=0
meas ac ph_gbw find ph when a=0
* cph starts from the DC phase; fold into -180..180
let phase_at_gbw_deg = ph_gbw - 360*(ph_gbw gt 180)
print phase_at_gbw_deg
noise v(out) Vinp dec 20 1 30k
setplot noise2
let in_uv = inoise_total*1e6
print in_uv
* trim LSB: input-referred shift of the servo's balance, OUT near VG0
alter Vinp dc=0
alter Vsh dc=0.26
op
let d0 = v(inn)-v(inp)
set sd0 = $&d0
alter V6 dc=$&v(vdd)
alter V0 dc=$&v(vdd)
op
let d1 = v(inn)-v(inp)
set sd1 = $&d1
alter V0 dc=0
alter V5 dc=$&v(vdd)
alter V4 dc=$&v(vdd)
alter V3 dc=$&v(vdd)
alter V2 dc=$&v(vdd)
alter V1 dc=$&v(vdd)
alter V0 dc=$&v(vdd)
op
let d63 = v(inn)-v(inp)
let servo_offset_uv = $sd0 * 1e6
let trim_lsb_uv = ( $sd0 - $sd1 ) * 1e6
let trim_m63_mv = ( $sd0 - d63 ) * 1e3
print servo_offset_uv trim_lsb_uv trim_m63_mv
.endc
.end
