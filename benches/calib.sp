calib -- start-up calibration by khc_cal, then the coil current at code 0
* Rows: zero_after_trim (<= 78 uA), calibration_cycles (<= 40),
* offset_before_trim (reported). The transient ends 1 us after DONE, enough
* to read TRIMSAT; benches/review/calib_ring.sp runs on to DONE + 7 us for
* the coil current's ringing.
.csparam done_tail=1u
.include $ROOT/benches/calib.inc
.end
