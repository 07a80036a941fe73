* rig_static.inc -- static drive of khucoilbias's logic boundary
*
* Stands in for khc_cal in the static benches: DC sources through 1 kohm on
* L_CAL, L_BAL, L_HALF, L_CMPCK and the trim word L_T6..L_T0, altered by the
* deck's .control (trim_search.inc finds the word). The CODE pins' sources
* are in rig_code.inc; the deck drives d_sign itself.
Vcal  d_cal 0 0
Vbal  d_bal 0 0
Vhalf d_half 0 0
Vck   d_ck 0 0
Vt6 d_t6 0 0
Vt5 d_t5 0 0
Vt4 d_t4 0 0
Vt3 d_t3 0 0
Vt2 d_t2 0 0
Vt1 d_t1 0 0
Vt0 d_t0 0 0
Rcal  d_cal l_cal 1k
Rbal  d_bal l_bal 1k
Rhalf d_half l_half 1k
Rck   d_ck l_cmpck 1k
Rt6 d_t6 l_t6 1k
Rt5 d_t5 l_t5 1k
Rt4 d_t4 l_t4 1k
Rt3 d_t3 l_t3 1k
Rt2 d_t2 l_t2 1k
Rt1 d_t1 l_t1 1k
Rt0 d_t0 l_t0 1k
* the logic's inputs, loaded as the logic's input pins would be
Ccmp cmp 0 5f
Cbok bias_ok 0 5f
