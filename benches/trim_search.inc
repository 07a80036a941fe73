* trim_search.inc -- the start-up calibration, done in .control for the
* static benches (rig_static.inc), on the same mismatch sample.
*
* As khc_cal does it: the OTA in CAL (inputs shorted, DAC at 0, H-bridge
* freewheeling) with the half-LSB cell on; the sign bit with the magnitude
* at zero, then the six magnitude bits MSB first. Each decision is an
* operating point read as the comparator would read it: VG above VG0.
* Trim law of khc_ota: correction = s*(M - HALF/2)*LSB, s = +1 for T6 = 1,
* a positive correction lowers VG; so T6 = (VG > VG0) at M = 0, and a
* magnitude bit stays set while (VG > VG0) still equals T6.
* Every operating point starts with `destroy all`, so that a point that
* fails leaves no earlier plot's vectors to be read in its place.
* Leaves: CAL and HALF low again, the word in the sources Vt6..Vt0, and
* the shell variables trim_word (0..127, T6 = 64) and vd (the VDD level).
.control
set num_threads=1
* 1 pS from every node to ground: with CAL high and BAL low the
* comparator's storage plates float, and without a DC path the operating
* points at ss_hot failed with NaN node voltages (sweep, schematic); 1 pA
* per volt is a thousandth of a trim unit
option gshunt=1e-12
destroy all
op
let tsx = v(vdd_s)
set vd = $&tsx
alter vcal  dc = $vd
alter vhalf dc = $vd
alter vbal  dc = 0
foreach tsk 6 5 4 3 2 1 0
  alter vt$tsk dc = 0
end
destroy all
op
set ts_sign = 0
if v(xdut.xa.vg) > v(xdut.xa.vg0)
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
  if v(xdut.xa.vg) > v(xdut.xa.vg0)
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
echo "trim search done: trim_word $trim_word"
.endc
