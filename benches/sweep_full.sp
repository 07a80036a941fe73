sweep_full -- coil current at every code 1..255 (SIGN = 0), after trim
* The full form of benches/sweep.sp, run by `make sweep-full` (not in CI:
* at tt it took about 53 minutes, at ff_hot over an hour, on one core):
* worst |DNL| over the steps from code 1 to 255 and the gain error, measured
* at every code.
* One DC sweep over codes 1 to 255 on the same sample (code 0 is in neither
* figure), written to sweep.txt; benches/meas/post.py takes the
* LSB of the DNL as the mean step (I(255) - I(1))/254. Bridge supply: the
* corner's.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 0
* The code for the DC sweep: Vcode steps from 1 to 255; behavioural
* sources put bit k of the code on the CODE pins (through rig.inc's 1 kohm)
* at the VDD level. Each point starts from the last solution; most still
* fall back to gmin stepping, about 2 s a code at tt (quarter-code steps
* with bits moving linearly between codes took 2.6 s a code over codes
* 100-140). itl2 = 15 lets a point that will not converge reach gmin
* stepping sooner (54.6 s against 117 s for codes 1-16 with the default).
Vcode code_v 0 0
Rcode code_v 0 1meg
Bb0 d_c0 0 V = {vdd}*(floor((v(code_v)+0.5)/1) - 2*floor((v(code_v)+0.5)/2))
Bb1 d_c1 0 V = {vdd}*(floor((v(code_v)+0.5)/2) - 2*floor((v(code_v)+0.5)/4))
Bb2 d_c2 0 V = {vdd}*(floor((v(code_v)+0.5)/4) - 2*floor((v(code_v)+0.5)/8))
Bb3 d_c3 0 V = {vdd}*(floor((v(code_v)+0.5)/8) - 2*floor((v(code_v)+0.5)/16))
Bb4 d_c4 0 V = {vdd}*(floor((v(code_v)+0.5)/16) - 2*floor((v(code_v)+0.5)/32))
Bb5 d_c5 0 V = {vdd}*(floor((v(code_v)+0.5)/32) - 2*floor((v(code_v)+0.5)/64))
Bb6 d_c6 0 V = {vdd}*(floor((v(code_v)+0.5)/64) - 2*floor((v(code_v)+0.5)/128))
Bb7 d_c7 0 V = {vdd}*(floor((v(code_v)+0.5)/128) - 2*floor((v(code_v)+0.5)/256))

.include $ROOT/benches/trim_search.inc
.control
dc vcode 1 255 1
set wr_singlescale
wrdata sweep.txt i(vicoil)
.endc
.end
