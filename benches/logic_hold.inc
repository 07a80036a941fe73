* logic_hold.inc -- the logic's output lines to khc_analog, with a hold
*
* Each output line of khc_cal (logic.inc, nodes g_*) reaches khc_analog's
* boundary cell (l_*) through Rl* = 1 ohm; a static source Vs* reaches the
* same line through Rs* = 1e12 ohm. A deck that needs a DC point with the
* lines held (offset before trim; the word after calibration) swaps the
* two resistances with `alter` and sets Vs*.
Rlt6 g_t6 l_t6 1
Rlt5 g_t5 l_t5 1
Rlt4 g_t4 l_t4 1
Rlt3 g_t3 l_t3 1
Rlt2 g_t2 l_t2 1
Rlt1 g_t1 l_t1 1
Rlt0 g_t0 l_t0 1
Rlcal g_cal l_cal 1
Rlbal g_bal l_bal 1
Rlhalf g_half l_half 1
Rlck g_ck l_cmpck 1
Vs6 s_t6 0 0
Vs5 s_t5 0 0
Vs4 s_t4 0 0
Vs3 s_t3 0 0
Vs2 s_t2 0 0
Vs1 s_t1 0 0
Vs0 s_t0 0 0
Vscal s_cal 0 0
Vsbal s_bal 0 0
Vshalf s_half 0 0
Vsck s_ck 0 0
Rst6 s_t6 l_t6 1e12
Rst5 s_t5 l_t5 1e12
Rst4 s_t4 l_t4 1e12
Rst3 s_t3 l_t3 1e12
Rst2 s_t2 l_t2 1e12
Rst1 s_t1 l_t1 1e12
Rst0 s_t0 l_t0 1e12
Rscal s_cal l_cal 1e12
Rsbal s_bal l_bal 1e12
Rshalf s_half l_half 1e12
Rsck s_ck l_cmpck 1e12
