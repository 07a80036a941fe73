* khc_comp: decisions and kickback over the range of VG0, weak VG driver
* Run from the repository root: PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_comp_kick.sp
* VG (INP) behind 1 Mohm + 3.5 pF (a weak driver, worst for kickback), VG0
* (INN) behind 90 kohm + 2 pF. AZ high from 0.5 to 1.5 us, then VG's source
* ramps by dv over 2 us, as the open OTA's output does, and CK rises at
* 3.5 us and again at 4.5 us (a second decision on the same input). VG0 at
* 0.127, 0.265, 0.39 and 0.45 V (ff_hot, tt, ss_cold and above), dv = +-1 mV.
* For each case prints OUT after each decision and the kickback in mV: the
* extremes of VG and VG0 in the 100 ns after the first CK rise, less their
* values just before it (VG's source is flat from 3.5 us). A wrong decision
* prints an error line.
* AZ is low with EN high at t = 0, so the storage plates float in the
* operating point. At ss_cold with VG0 = 0.45 V and the 75 kohm loads that
* solution leaves VG 17 mV low at the release, still settling through
* 1 Mohm, and the case decides wrong; khc_cal holds BAL high from reset,
* and with AZ high from t = 0 the case decides right.
* Corner: tt, 1.2 V, 27 C; for another corner set the .lib lines (mos_ss/mos_ff,
* res_wcs/res_bcs, cap_wcs/cap_bcs), .temp and vdd as in signoff/corners.toml.
.param vdd=1.2 vcm=0.265 dv=1m rg=1meg
.temp 27
.include design/khc_comp.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.options method=gear reltol=1e-4
Vdd vdds 0 {vdd}
Rdd vdds vdd 1
Cdd vdd 0 100n
Vg0 g0s 0 {vcm}
Rg0 g0s inn 90k
Cg0 inn 0 2p
Vg gs 0 pwl(0 {vcm} 1.5u {vcm} 3.5u {vcm+dv})
Rg gs inp {rg}
Cg inp 0 3.5p
Vaz azs 0 pwl(0 0 0.5u 0 0.501u {vdd} 1.5u {vdd} 1.501u 0)
Raz azs azi 1k
Xba az azi vdd 0 sg13g2_buf_1
Ven ens 0 {vdd}
Ren ens en 1k
Vck cks 0 pwl(0 0 3.5u 0 3.501u {vdd} 4u {vdd} 4.001u 0 4.5u 0 4.501u {vdd})
Rck cks cki 1k
Xbc ck cki vdd 0 sg13g2_buf_1
X1 inp inn ck az en out vdd 0 khc_comp
Xld outb out vdd 0 sg13g2_inv_1
.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdd)
foreach c 0.127 0.265 0.39 0.45
  foreach d 0.001 -0.001
    alterparam vcm = $c
    alterparam dv = $d
    reset
    tran 1n 5u 0 2n
    let vh = v(vdd)[0]/2
    meas tran p0 find v(inp) at=3.499u
    meas tran n0 find v(inn) at=3.499u
    meas tran pmax max v(inp) from=3.5u to=3.6u
    meas tran pmin min v(inp) from=3.5u to=3.6u
    meas tran nmax max v(inn) from=3.5u to=3.6u
    meas tran nmin min v(inn) from=3.5u to=3.6u
    meas tran o1 find v(out) at=3.99u
    meas tran o2 find v(out) at=4.99u
    let kick_vg_min_mv = 1000*(pmin - p0)
    let kick_vg_max_mv = 1000*(pmax - p0)
    let kick_vg0_min_mv = 1000*(nmin - n0)
    let kick_vg0_max_mv = 1000*(nmax - n0)
    let out_first = o1 gt vh
    let out_second = o2 gt vh
    echo "case VG0 = $c V, dv = $d"
    print out_first out_second kick_vg_min_mv kick_vg_max_mv kick_vg0_min_mv kick_vg0_max_mv
    let want = $d gt 0
    if out_first ne want
      echo "Error: wrong first decision"
    end
    if out_second ne want
      echo "Error: wrong second decision"
    end
  end
end
.endc
.end
