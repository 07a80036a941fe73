// khc_cal_cosim -- khc_cal with one input and one output vector, the form in
// which ngspice's d_cosim loads a Verilator model (the vectors keep the bit
// order fixed, MSB first on the XSPICE instance line, as
// benches/khc_cal_cosim_shim.cpp maps them). Simulation glue for the
// benches, not product logic: it only renames the ports of rtl/khc_cal.sv.
`timescale 1ns / 1ps
module khc_cal_cosim (input logic [3:0] din, output logic [12:0] dout);
  khc_cal u (.clk(din[3]), .rst_n(din[2]), .bias_ok(din[1]), .cmp(din[0]),
             .trim(dout[12:6]), .cal(dout[5]), .half(dout[4]), .bal(dout[3]),
             .cmpck(dout[2]), .done(dout[1]), .trimsat(dout[0]));
endmodule
