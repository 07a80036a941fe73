* khc_comp decision budget: the open OTA's gain before the comparator clock
* Run from the repository root (with the kit's .spiceinit there):
*   PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_comp_decision.sp
* khc_bias, khc_ota, khc_sense and khc_comp as in khc_analog (VG0 from
* khc_bias with its 2 pF, the pass gate on VG, the comparator on VG and VG0,
* clocked through a kit buffer, auto-zeroed by BAL). CAL = 1, HALF = 1,
* T6 = 1, M = 2. A
* residual is made by a current sink Ios on the OTA's folding node X1 (a
* probe on the flattened node xo.x1, as in khc_ota_cal.sp). Two bisections
* with BAL = 0 find the trip current of M = 2 and M = 4 (two trim LSBs
* apart). Transients: BAL = 1 until 1 us, released at 1 us, CK rising at
* 4 us. Run at residual 0 and +-0.5 LSB, the deck prints VG - VG0 while
* balanced and 2 us and 3 us after the release, the move of VG - VG0 since
* the release (what the auto-zeroed comparator reads), and the gain
* G = d(VG - VG0)/d(residual) there, in mV per trim LSB.
* With mismatch (the _mismatch library and nseed > 1 below) it prints, for
* seeds 1..nseed, the OTA side of the decision error: (VG - VG0 at the clock, residual
* 0) / G, in trim LSB; the balance transconductor's offset
* and the release's charge injection are in it, the comparator's own offset
* (khc_comp_os.sp) is not.
* Corner: tt, 1.2 V, 27 C; for another corner set the .lib lines (mos_ss/mos_ff,
* res_wcs/res_bcs, cap_wcs/cap_bcs), .temp and vdd as in signoff/corners.toml.
.param vdd=1.2 w1=1 w2=0 wb=1
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include design/khc_bias.spice
.include design/khc_ota.spice
.include design/khc_sense.spice
.include design/khc_comp.spice
.include sg13g2_stdcell.spice
.options method=gear reltol=1e-4
Vdd vdds 0 {vdd}
Rdd vdds vdd 1
Cdd vdd 0 100n
Ibias vdd ibias 10u
Rib vdd ibias 100meg
Xb ibias ibd ib vg0 bok vdd 0 khc_bias
Rdl vdd ibd 10k
Rinp inp 0 200
Rinn inn 0 1
Xs foot vg vs inp 0 vdd 0 khc_sense
Rft foot 0 1g
Ios xo.x1 0 0
Vcal cals 0 {vdd}
Rcal cals cal 1k
Vh halfs 0 {vdd}
Rh halfs half 1k
V6 t6s 0 {vdd}
R6 t6s t6 1k
V1 t1s 0 {vdd*w1}
R1 t1s t1 1k
V2 t2s 0 {vdd*w2}
R2 t2s t2 1k
Vbal bals 0 dc {vdd*wb} pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rbal bals bal 1k
* the comparator's AZ: as BAL in the transients, high in the DC searches
* (BAL low there would leave its storage plates floating)
Vaz azs 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.001u 0)
Raz azs az 1k
Vz z 0 0
XO inp inn vg ib cal bal half t6 z z z t2 t1 z 0 vg0 vdd 0 khc_ota
Cvg vg 0 0.2p
Vck cks 0 pwl(0 0 4u 0 4.001u {vdd})
Rck cks cki 1k
Xbc ck cki vdd 0 sg13g2_buf_1
Xc vg vg0 ck az cal cmp vdd 0 khc_comp
Xld cmpo cmp vdd 0 sg13g2_buf_1
.control
set num_threads=1
* seeds: 1 for the nominal run, 10 with the _mismatch library; values that
* must outlive `destroy all` are kept in variables; `reset` reloads the
* circuit, so each `alter` follows it
set nseed = 1
set tck = 3.999u
set errs = ""

set sd = 1
while $sd <= $nseed

  * find the trip currents of M = 2 and M = 4 with BAL = 0
  alterparam wb = 0
  foreach nw 0 1
    if $nw = 0
      alterparam w1 = 1
      alterparam w2 = 0
    else
      alterparam w1 = 0
      alterparam w2 = 1
    end
    set lo = -40e-9
    set hi = 40e-9
    repeat 16
      let mid = ($lo + $hi)/2
      setseed $sd
      reset
      alter ios dc = $&mid
      op
      if v(vg) > v(vg0)
        set hi = $&mid
      else
        set lo = $&mid
      end
      destroy all
    end
    let tr = ($lo + $hi)/2
    set trip_$nw = $&tr
  end
  let lsbi = ($trip_1 - $trip_0)/2
  set lsbi = $&lsbi
  let lsbn = lsbi*1e9
  echo "seed $sd lsb_na = $&lsbn"
  alterparam w1 = 1
  alterparam w2 = 0
  alterparam wb = 1

  * release at residual 0
  setseed $sd
  reset
  alter ios dc = $trip_0
  save v(vg) v(vg0) v(cmp)
  tran 2n 5u 0 2n
  let dv = v(vg) - v(vg0)
  meas tran eb find dv at=0.99u
  meas tran e2 find dv at=3u
  meas tran e3 find dv at=$tck
  meas tran y3 find v(vg0) at=$tck
  meas tran yk find v(vg0) at=4.2u
  meas tran zk find v(vg) at=4.2u
  meas tran z3 find v(vg) at=$tck
  let ebm = eb*1e3
  let e2m = e2*1e3
  let e3m = e3*1e3
  let kg0 = (yk - y3)*1e3
  let kg = (zk - z3)*1e3
  let m2 = e2m - ebm
  let m3 = e3m - ebm
  echo "seed $sd balanced: vg_vg0_mv = $&ebm"
  echo "seed $sd residual 0: vg_vg0_2us_mv = $&e2m vg_vg0_3us_mv = $&e3m"
  echo "seed $sd residual 0, move since release: move_2us_mv = $&m2 move_3us_mv = $&m3"
  echo "seed $sd kickback 200 ns after CK: vg_mv = $&kg vg0_mv = $&kg0"
  set e2m = $&m2
  set e3m = $&m3
  set errs = "$errs $&m2"
  destroy all

  * gain per LSB from +-0.5 LSB (nominal run only)
  if $nseed = 1
    let ix = $trip_0 - 0.5*$lsbi
    setseed $sd
    reset
    alter ios dc = $&ix
    tran 2n 5u 0 2n
    let dv = v(vg) - v(vg0)
    meas tran a2 find dv at=3u
    meas tran a3 find dv at=$tck
    set a2 = $&a2
    set a3 = $&a3
    destroy all
    let ix = $trip_0 + 0.5*$lsbi
    setseed $sd
    reset
    alter ios dc = $&ix
    tran 2n 5u 0 2n
    let dv = v(vg) - v(vg0)
    meas tran b2 find dv at=3u
    meas tran b3 find dv at=$tck
    let g2 = (b2 - $a2)*1e3
    let g3 = (b3 - $a3)*1e3
    echo "gain_2us_mv_per_lsb = $&g2"
    echo "gain_3us_mv_per_lsb = $&g3"
    let c2 = $e2m/g2
    let c3 = $e3m/g3
    echo "move_2us_lsb = $&c2"
    echo "move_3us_lsb = $&c3"
    destroy all
  end
  let sn = $sd + 1
  set sd = $&sn
end
if $nseed > 1
  echo "moves at 2 us (mV): $errs"
end
.endc
.end
