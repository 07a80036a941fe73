# khc_cal timing

current_design khc_cal

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# Give the boundary a fifth of the period on each side. RST_N and BIAS_OK
# are asynchronous and pass through the logic's own synchronisers; CMP
# comes from khc_comp's latch a cycle after CMPCK.
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {rst_n bias_ok cmp}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n bias_ok cmp}]
set_load 0.02 [all_outputs]

# 5 % derate on every cell and wire delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
