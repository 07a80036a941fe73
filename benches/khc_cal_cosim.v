// khc_cal_cosim -- khc_cal with one input and one output vector, the form in
// which ngspice's d_cosim loads a Verilator model (the vectors keep the bit
// order fixed, MSB first on the XSPICE instance line, as
// benches/khc_cal_cosim_shim.cpp maps them). Simulation glue for the
// benches, not product logic: it renames the ports of rtl/khc_cal.sv and
// inverts CAL and BAL, which benches/logic.inc turns back, so that both
// start at their reset level of 1 before the model's first step.
`timescale 1ns / 1ps
module khc_cal_cosim (input logic [3:0] din, output logic [12:0] dout);
  logic cal, bal;
  khc_cal u (.clk(din[3]), .rst_n(din[2]), .bias_ok(din[1]), .cmp(din[0]),
             .trim(dout[12:6]), .cal(cal), .half(dout[4]), .bal(bal),
             .cmpck(dout[2]), .done(dout[1]), .trimsat(dout[0]));
  assign dout[5] = ~cal;
  assign dout[3] = ~bal;
endmodule
