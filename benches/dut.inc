* dut.inc -- khucoilbias (khc_analog) on the nodes of rig.inc, as Xdut
.include $ROOT/design/khc_analog.spice
Xdut vdd vss vbr coila coilb ibias
+ code0 code1 code2 code3 code4 code5 code6 code7 sign
+ l_cal l_bal l_half l_cmpck l_t6 l_t5 l_t4 l_t3 l_t2 l_t1 l_t0
+ cmp bias_ok khc_analog
