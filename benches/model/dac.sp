model dac -- block runs of the DAC and the bias for the real-number model
* khc_bias from IBIAS (10 uA and 100 Mohm, as rig.inc has it) feeding
* khc_dac, whose output goes to 0 V through the ammeter Vam: each bit's
* current alone, the leakage at code 0, then BIAS_OK's trip as IBIAS
* rises. The DAC's output moves by about 1 ppm for the 20 mV that VR
* carries at full scale, so VR is held at 0 V. Figures are echoed as
* "blk_NAME = value".
.param ibias=10u
.csparam ibias_nom={ibias}
Vdd   vdd_s 0 {vdd}
Rdd   vdd_s vdd 1
Cdd   vdd 0 100n
Vibs  vib_s 0 1.2
Ibias vib_s ibias dc {ibias}
Ribs  vib_s ibias 100meg
Xbias ibias ib_dac ib_ota vg0 bias_ok vdd 0 khc_bias
* khc_ota's IB diode on IB_OTA
XLO   ib_ota ib_ota vdd vdd sg13_lv_pmos w=5u l=1u
Cbok  bias_ok 0 5f
Xdac  vr kgnd ib_dac d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 khc_dac
Vam   vr 0 0
Vkg   kgnd 0 0
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 0
.options method=gear reltol=1e-4
.control
set num_threads=1
option gshunt=1e-12
let x = ibias_nom
echo "blk_ibias_nom = $&x"
destroy all
op
let x = v(vdd_s)
set vd = $&x
let x = i(vam)
echo "blk_leak = $&x"

* ---- each bit alone ----
foreach k 0 1 2 3 4 5 6 7
  alter vd$k dc = $vd
  destroy all
  op
  let x = i(vam)
  echo "blk_bit$k = $&x"
  alter vd$k dc = 0
end

* ---- BIAS_OK's trip: IBIAS from 0 to 10 uA ----
dc ibias 0 10u 20n
let half = $vd/2
meas dc ibok when v(bias_ok)=$&half rise=1
echo "blk_bias_ok_trip = $&ibok"
echo "blk_done = 1"
.endc
.end
