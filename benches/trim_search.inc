* trim_search.inc -- the start-up calibration, done in .control for the
* static benches (rig_static.inc), on the same mismatch sample.
*
* As khc_cal does it: the OTA in CAL (inputs shorted, DAC at 0, H-bridge
* freewheeling) with the half-LSB cell on; the sign bit with the magnitude
* at zero, then the six magnitude bits MSB first. Each decision is an
* operating point with BAL high, read as the sign of the current that the
* balance transconductor puts into Y1 (V(DB) - V(Y1) across its switch
* XSWA): it is positive exactly when the open OTA's VG would rise above
* VG0, which is what the comparator decides (the review's R3 run). The open
* OTA's own operating point near a trip can sit anywhere between the rails
* for picoamperes, and Newton found none there (fullscale, ff_cold, two of
* ten samples); with the loop closed by BAL every point converges.
* Trim law of khc_ota: correction = s*(M - HALF/2)*LSB, s = +1 for T6 = 1,
* a positive correction lowers VG; so T6 = (VG > VG0) at M = 0, and a
* magnitude bit stays set while (VG > VG0) still equals T6.
* Every operating point starts with `destroy all`, so that a point that
* fails leaves no earlier plot's vectors to be read in its place.
* Leaves: CAL, HALF and BAL low again, the word in the sources Vt6..Vt0,
* and the shell variables trim_word (0..127, T6 = 64) and vd (the VDD
* level).

* probe the core's DB and Y1 under their schematic names and under the
* names of the drawn core's extraction; the name that the netlist lacks
* becomes a node of its own, held at 0 V by its 1 Tohm, so the sum reads
* the one that exists, and a DB level of zero stops the search. On the
* real nodes the 1 Tohm draws below 1 pA, a thousandth of a trim unit.
Etsws ts_sw_s 0 xdut.xa.xcore.xota.db xdut.xa.xcore.xota.y1 1
Etswe ts_sw_e 0 xdut.xa.xcore.xota_db xdut.xa.xcore.xota_y1 1
Etsds ts_db_s 0 xdut.xa.xcore.xota.db 0 1
Etsde ts_db_e 0 xdut.xa.xcore.xota_db 0 1
Rtsds xdut.xa.xcore.xota.db 0 1e12
Rtsys xdut.xa.xcore.xota.y1 0 1e12
Rtsde xdut.xa.xcore.xota_db 0 1e12
Rtsye xdut.xa.xcore.xota_y1 0 1e12

.control
set num_threads=1
* 1 pS from every node to ground: with CAL high and BAL low the
* comparator's storage plates float, and without a DC path the operating
* points at ss_hot failed with NaN node voltages (sweep, schematic); 1 pA
* per volt is a thousandth of a trim unit
option gshunt=1e-12
* the supply level for the logic's sources, off VDD's source
let tsx = @vdd[pwl]
let tsv = tsx[1]
set vd = $&tsv
alter vcal  dc = $vd
alter vhalf dc = $vd
alter vbal  dc = $vd
foreach tsk 6 5 4 3 2 1 0
  alter vt$tsk dc = 0
end
destroy all
op
if v(ts_db_s) + v(ts_db_e) < 0.1
  echo "Error: trim search: node DB of khc_ota not found in the core's netlist"
end
set ts_sign = 0
if v(ts_sw_s) + v(ts_sw_e) > 0
  set ts_sign = 1
  alter vt6 dc = $vd
end
set trim_word = 0
if $ts_sign = 1
  set trim_word = 64
end
foreach tsk 5 4 3 2 1 0
  alter vt$tsk dc = $vd
  destroy all
  op
  let tsx = $trim_word + 2^$tsk
  set trim_word = $&tsx
  set ts_cmp = 0
  if v(ts_sw_s) + v(ts_sw_e) > 0
    set ts_cmp = 1
  end
  if $ts_cmp = $ts_sign
    echo "trim bit $tsk kept"
  else
    alter vt$tsk dc = 0
    let tsx = $trim_word - 2^$tsk
    set trim_word = $&tsx
  end
end
alter vcal  dc = 0
alter vhalf dc = 0
alter vbal  dc = 0
echo "trim search done: trim_word $trim_word"
.endc
