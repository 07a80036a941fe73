* khc_comp: decisions and kickback at several VG0 levels, with VG (INP)
* behind 1 Mohm + 3.5 pF (a weak driver, worst for kickback) and VG0 (INN)
* behind 90 kohm + 2 pF. Cases (VG0, VG): 0.35 V with VG - VG0 = +1, -1 mV,
* VG at VDD and at 0, +0.2 mV; 0.2, 0.5 and 0.45 V with +-1 mV. CK: 1 ns
* source through a kit buffer, rising at 1, 2, 3, 4 us. For each case prints
* OUT after the first decision and after the fourth (held), and the kickback
* (extremes of VG and VG0 minus their sources) in mV. A wrong decision on
* 1 mV or more prints an error line (the +0.2 mV case is shown, not judged:
* behind 1 Mohm the kickback moves VG by about 0.1 mV).
* Corner: tt, 1.2 V, 27 C; for another corner set the .lib line (mos_ss/mos_ff),
* .temp and vdd as in signoff/corners.toml.
* Run from the repository root: PDK=ihp-sg13g2 ngspice -b benches/blocks/khc_comp_kick.sp
.param vdd=1.2 vcm=0.35 vin=0.351 rg=1meg
.temp 27
.include design/khc_comp.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.options method=gear reltol=1e-4
Vdd vdds 0 {vdd}
Rdd vdds vdd 1
Cdd vdd 0 100n
Vg0 g0s 0 {vcm}
Rg0 g0s inn 90k
Cg0 inn 0 2p
Vg gs 0 {vin}
Rg gs inp {rg}
Cg inp 0 3.5p
Vck cks 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
Xbc ck cks vdd 0 sg13g2_buf_1
X1 inp inn ck out vdd 0 khc_comp
Xld outb out vdd 0 sg13g2_inv_1
.control
set num_threads=1
save v(inp) v(inn) v(out) v(ck) v(vdd)
* VG = VDD and VG = 0 cases use 1.2 V; for another vdd edit that entry
compose cms values 0.35 0.35 0.35 0.35 0.35 0.2 0.2 0.5 0.5 0.45 0.45
compose vis values 0.351 0.349 1.2 0 0.3502 0.201 0.199 0.501 0.499 0.451 0.449
let k = 0
while k < length(cms)
 let c = cms[k]
 let vi = vis[k]
 alterparam vcm = $&c
 alterparam vin = $&vi
 reset
 tran 0.1n 5u 0 1n
 let vh = v(vdd)[0]/2
 meas tran pmax max v(inp) from=0.9u to=5u
 meas tran pmin min v(inp) from=0.9u to=5u
 meas tran nmax max v(inn) from=0.9u to=5u
 meas tran nmin min v(inn) from=0.9u to=5u
 meas tran o1 find v(out) at=1.49u
 meas tran o4 find v(out) at=4.99u
 let kick_vg_max_mv = 1000*(pmax-vi)
 let kick_vg_min_mv = 1000*(pmin-vi)
 let kick_vg0_max_mv = 1000*(nmax-c)
 let kick_vg0_min_mv = 1000*(nmin-c)
 let want = vi gt c
 let got1 = o1 gt vh
 let got4 = o4 gt vh
 echo "case VG0 = $&c V, VG = $&vi V"
 let out_first = got1
 let out_fourth = got4
 print out_first out_fourth kick_vg_min_mv kick_vg_max_mv kick_vg0_min_mv kick_vg0_max_mv
 if abs(vi-c) > 0.5m
  if got1 ne want
   echo "Error: wrong first decision"
  end
  if got4 ne want
   echo "Error: wrong fourth decision"
  end
 end
 let k = k + 1
end
.endc
.end
