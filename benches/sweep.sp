sweep -- coil current at all 256 codes (SIGN = 0), after trim
* Rows: code_sweep_dnl (worst |DNL| over the steps from code 1 to 255,
* <= 0.5 LSB), gain_typical (|I(255)/(255 x 78.43 uA) - 1| <= 2 %).
* One DC sweep over codes 1 to 255 on the same sample (code 0 is in neither
* figure), written to sweep.txt; benches/meas/post.py takes the
* LSB of the DNL as the mean step (I(255) - I(1))/254. Bridge supply: the
* corner's.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 0
* The code for the DC sweep: Vcode steps from 1 to 255 in quarter codes;
* behavioural sources put bit k of the code on the CODE pins (through
* rig.inc's 1 kohm) at the VDD level, exact at every whole code and moving
* linearly between two whole codes, so that each point starts close to the
* last solution (whole steps made every point fall back to gmin stepping:
* 2.2 s a code at tt against 0.4 s a quarter step). post.py keeps the whole
* codes.
Vcode code_v 0 0
Rcode code_v 0 1meg
Bb0 d_c0 0 V = {vdd}*((floor((floor(v(code_v)+1e-9))/1)-2*floor((floor(v(code_v)+1e-9))/2))
+ + (v(code_v)-floor(v(code_v)+1e-9))*((floor((floor(v(code_v)+1e-9)+1)/1)-2*floor((floor(v(code_v)+1e-9)+1)/2))-(floor((floor(v(code_v)+1e-9))/1)-2*floor((floor(v(code_v)+1e-9))/2))))
Bb1 d_c1 0 V = {vdd}*((floor((floor(v(code_v)+1e-9))/2)-2*floor((floor(v(code_v)+1e-9))/4))
+ + (v(code_v)-floor(v(code_v)+1e-9))*((floor((floor(v(code_v)+1e-9)+1)/2)-2*floor((floor(v(code_v)+1e-9)+1)/4))-(floor((floor(v(code_v)+1e-9))/2)-2*floor((floor(v(code_v)+1e-9))/4))))
Bb2 d_c2 0 V = {vdd}*((floor((floor(v(code_v)+1e-9))/4)-2*floor((floor(v(code_v)+1e-9))/8))
+ + (v(code_v)-floor(v(code_v)+1e-9))*((floor((floor(v(code_v)+1e-9)+1)/4)-2*floor((floor(v(code_v)+1e-9)+1)/8))-(floor((floor(v(code_v)+1e-9))/4)-2*floor((floor(v(code_v)+1e-9))/8))))
Bb3 d_c3 0 V = {vdd}*((floor((floor(v(code_v)+1e-9))/8)-2*floor((floor(v(code_v)+1e-9))/16))
+ + (v(code_v)-floor(v(code_v)+1e-9))*((floor((floor(v(code_v)+1e-9)+1)/8)-2*floor((floor(v(code_v)+1e-9)+1)/16))-(floor((floor(v(code_v)+1e-9))/8)-2*floor((floor(v(code_v)+1e-9))/16))))
Bb4 d_c4 0 V = {vdd}*((floor((floor(v(code_v)+1e-9))/16)-2*floor((floor(v(code_v)+1e-9))/32))
+ + (v(code_v)-floor(v(code_v)+1e-9))*((floor((floor(v(code_v)+1e-9)+1)/16)-2*floor((floor(v(code_v)+1e-9)+1)/32))-(floor((floor(v(code_v)+1e-9))/16)-2*floor((floor(v(code_v)+1e-9))/32))))
Bb5 d_c5 0 V = {vdd}*((floor((floor(v(code_v)+1e-9))/32)-2*floor((floor(v(code_v)+1e-9))/64))
+ + (v(code_v)-floor(v(code_v)+1e-9))*((floor((floor(v(code_v)+1e-9)+1)/32)-2*floor((floor(v(code_v)+1e-9)+1)/64))-(floor((floor(v(code_v)+1e-9))/32)-2*floor((floor(v(code_v)+1e-9))/64))))
Bb6 d_c6 0 V = {vdd}*((floor((floor(v(code_v)+1e-9))/64)-2*floor((floor(v(code_v)+1e-9))/128))
+ + (v(code_v)-floor(v(code_v)+1e-9))*((floor((floor(v(code_v)+1e-9)+1)/64)-2*floor((floor(v(code_v)+1e-9)+1)/128))-(floor((floor(v(code_v)+1e-9))/64)-2*floor((floor(v(code_v)+1e-9))/128))))
Bb7 d_c7 0 V = {vdd}*((floor((floor(v(code_v)+1e-9))/128)-2*floor((floor(v(code_v)+1e-9))/256))
+ + (v(code_v)-floor(v(code_v)+1e-9))*((floor((floor(v(code_v)+1e-9)+1)/128)-2*floor((floor(v(code_v)+1e-9)+1)/256))-(floor((floor(v(code_v)+1e-9))/128)-2*floor((floor(v(code_v)+1e-9))/256))))
.options method=gear reltol=1e-4 itl2=15
.include $ROOT/benches/trim_search.inc
.control
dc vcode 1 255 0.25
set wr_singlescale
wrdata sweep.txt i(vicoil)
.endc
.end
