comp_settle -- khc_comp deciding 1 mV after VG was stored far from VG0
* VG0 (INN) comes from khc_bias with its own 2 pF. VG (INP) is VG0, held by
* a 1 ms filter so that the kickback does not follow, plus the offsets of
* Voff, through 10 kohm into 3.5 pF of pass gate. One decision every 4 us
* as in the calibration: AZ high 1 us, VG moved 0.5 us after AZ falls, CK
* rising 2 us after AZ falls and falling as the next AZ rises.
* Decision k: stored VG - VG0, then its step (mV), expected OUT:
*   1: 0, +1 -> 1   2: +50, -1 -> 0   3: -50, +1 -> 1
*   4: +50, -1 -> 0   5: -50, +1 -> 1
* VG jumps as AZ rises: 49 mV into decision 2, 99 mV into 3-5. OUT is read
* 0.5 us after each CK rise and 0.9 us into the next AZ, and the wrong reads
* of decisions 2-5 are counted (comp_far_wrong, 0 of 8).
Vdd vdds 0 {vdd}
Rdd vdds vdd 1
Cdd vdd 0 100n
Ibias vdd ibias 10u
Rib vdd ibias 100meg
Rdl vdd ibd 10k
Xb ibias ibd ib vg0 bok vdd 0 khc_bias

* VG = filtered VG0 + Voff
Ebuf vgb 0 vg0 0 1
Rf vgb vref 1meg
Cf vref 0 1n
Eg gs goff vref 0 1
Voff goff 0 pwl(0 0 2u 0 3.5u 0 3.501u 1m 6u 1m 6.001u 50m 7.5u 50m
+ 7.501u 49m 10u 49m 10.001u -50m 11.5u -50m 11.501u -49m 14u -49m
+ 14.001u 50m 15.5u 50m 15.501u 49m 18u 49m 18.001u -50m 19.5u -50m
+ 19.501u -49m)
Rg gs inp 10k
Cg inp 0 3.5p

* logic lines through kit buffers, as khc_analog drives them
Ven ens 0 pwl(0 0 1u 0 1.001u {vdd})
Ren ens eni 1k
Xbe en eni vdd 0 sg13g2_buf_1
Vaz azs 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 6u 0 6.001u {vdd} 7u
+ {vdd} 7.001u 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0 14u 0 14.001u {vdd}
+ 15u {vdd} 15.001u 0 18u 0 18.001u {vdd} 19u {vdd} 19.001u 0 22u 0
+ 22.001u {vdd})
Raz azs azi 1k
Xba az azi vdd 0 sg13g2_buf_1
Vck cks 0 pwl(0 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0 9u 0 9.001u {vdd} 10u
+ {vdd} 10.001u 0 13u 0 13.001u {vdd} 14u {vdd} 14.001u 0 17u 0 17.001u {vdd}
+ 18u {vdd} 18.001u 0 21u 0 21.001u {vdd} 22u {vdd} 22.001u 0)
Rck cks cki 1k
Xbc ck cki vdd 0 sg13g2_buf_1

Xc inp vg0 ck az en out vdd 0 khc_comp
* the buffer that carries CMP to the logic in khc_analog
Xco cmpo out vdd 0 sg13g2_buf_1

* Gear, as the latch regenerates in ns after long quiet spans
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(out) v(vg0)
tran 1n 23u 0 2n
let vh = v(vdd)[0]/2
* a run that stops early would leave the last reads to stand for the rest
let tend = time[length(time) - 1]
if tend < 22.9u
  echo "Error: transient ended at $&tend s"
end
compose expv values 1 0 1 0 1
let k = 1
let wrong = 0
while k < 5
  unlet os
  unlet oh
  let ts = 5.5u + 4u*k
  let th = 6.9u + 4u*k
  meas tran os find v(out) at=$&ts
  meas tran oh find v(out) at=$&th
  if (os gt vh) ne expv[k]
    let wrong = wrong + 1
  end
  if (oh gt vh) ne expv[k]
    let wrong = wrong + 1
  end
  let k = k + 1
end
meas tran vg0_v find v(vg0) at=4.9u
echo "comp_far_wrong = $&wrong"
.endc
.end
