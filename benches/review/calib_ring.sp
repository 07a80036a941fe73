calibring -- start-up calibration by khc_cal, run on to DONE + 7 us
* benches/calib.sp with a longer tail: the same figures, and the coil
* current's peak-to-peak from 5 to 7 us after DONE (ring_pp_ua), which shows
* whether the coil and the bridge nodes ring on after the CAL exit.
.csparam done_tail=7u
.include $ROOT/benches/calib.inc
.end
