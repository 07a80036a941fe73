* logic.inc -- the calibration logic khc_cal (rtl/khc_cal.sv) in the benches
*
* Verilator's model of the RTL runs inside ngspice through d_cosim; the
* shared library is made by `make rtl` (build/rtl/khc_cal_cosim.so, from
* benches/khc_cal_cosim.v, which gives khc_cal one input and one output
* vector, and the shim benches/khc_cal_cosim_shim.cpp). ngspice's own
* Verilator shim is not used: with it d_cosim dropped an output change now
* and then, and the same deck gave different trim words from one process
* to the next (doc/failures.md). Icarus (ivlng) was tried first: its VVP
* run cannot be reused after the first analysis of an ngspice session, and
* the calib deck needs an operating point and a transient on the same
* sample. The logic reads CLK and RST_N as the pins carry them (through the
* bench's 1 kohm) and CMP and BIAS_OK from khc_analog; its outputs drive
* khc_analog's boundary cells.
* Thresholds of the bridges: 30 % and 70 % of VDD; output edges 1 ns.
.model khc_adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model khc_dac_b dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model khc_cal_m d_cosim simulation="$ROOT/build/rtl/khc_cal_cosim.so"
Aadc [clk rst_n bias_ok cmp] [q_clk q_rst q_bok q_cmp] khc_adc
* din[3:0] = {clk, rst_n, bias_ok, cmp}; dout[12:0] = {trim[6:0], not cal, half,
* not bal, cmpck, done, trimsat}
Acal [q_clk q_rst q_bok q_cmp]
+ [q_t6 q_t5 q_t4 q_t3 q_t2 q_t1 q_t0 q_caln q_half q_baln q_ck q_done q_sat] khc_cal_m
Adac [q_t6 q_t5 q_t4 q_t3 q_t2 q_t1 q_t0 q_half q_ck q_done q_sat]
+ [g_t6 g_t5 g_t4 g_t3 g_t2 g_t1 g_t0 g_half g_ck done trimsat] khc_dac_b
* CAL and BAL leave the model inverted and are turned back by a bridge
* with its levels swapped: d_cosim reports nothing before its first input
* edge, so every line reads 0 at the operating point, and only this way do
* CAL and BAL start at 1, their reset level. The transient then starts in
* the reset state instead of switching the IP into CAL at the first CLK
* edge, which took about a fifth of the calibration run's time points.
.model khc_dac_n dac_bridge(out_low={vdd} out_high=0 t_rise=1n t_fall=1n)
Adacn [q_caln q_baln] [g_cal g_bal] khc_dac_n
* pin loads of the logic's inputs and of the DONE and TRIMSAT pins
Cclk clk 0 5f
Crst rst_n 0 5f
Cdone done 0 50f
Csat trimsat 0 50f
