khc_ota unit test: op, open-loop A0 and GBW, input noise, trim LSB (tt)
* Run from the repository root (with the kit's .spiceinit there):
*   PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_ota_ac.sp
* Open loop at DC through a huge-L servo from OUT to INN (test deck only);
* Vsh sets the output level (OUT = INP + Vsh + offset); 3.5 pF = pass gate.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include design/khc_ota.spice
Vdd vdd 0 1.2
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
Ig0 vdd vg0 394n
XG0 vg0 vg0 0 0 sg13_lv_nmos w=18u l=0.13u ng=4
.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
let gm2_ms = @n.xo.xmd.nsg13_lv_nmos[gm]*1e3
print idd_ua gm2_ms
ac dec 20 0.01 100meg
let a=db(v(out)/v(inp))
meas ac a0_db find a at=0.1
meas ac gbw_hz when a=0
noise v(out) Vinp dec 20 1 30k
setplot noise2
let in_uv = inoise_total*1e6
print in_uv
* trim LSB: input-referred shift of the servo's balance, OUT near VG0
alter Vinp dc=0
alter Vsh dc=0.26
op
let d0 = v(inn)-v(inp)
print d0
alter V6 dc=1.2
alter V0 dc=1.2
op
let d1 = v(inn)-v(inp)
print d1
alter V0 dc=0
alter V5 dc=1.2
alter V4 dc=1.2
alter V3 dc=1.2
alter V2 dc=1.2
alter V1 dc=1.2
alter V0 dc=1.2
op
let d63 = v(inn)-v(inp)
print d63
.endc
.end
