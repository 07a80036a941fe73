// khc_cal reset test

`timescale 1ns / 1ps

module tb_khc_cal_reset;

    logic       clk, rst_n, bias_ok, cmp;
    logic [6:0] trim;
    logic       cal, half, bal, cmpck, done, trimsat;

    khc_cal dut (
        .clk(clk), .rst_n(rst_n), .bias_ok(bias_ok), .cmp(cmp),
        .trim(trim), .cal(cal), .half(half), .bal(bal), .cmpck(cmpck),
        .done(done), .trimsat(trimsat));

    int unknown = 0;
    int samples = 0;

    // count output bits that are x or z
    task automatic sample(input string when);
        logic [12:0] outputs;
        int here;
        outputs = {trim, cal, half, bal, cmpck, done, trimsat};
        here = 0;
        for (int k = 0; k < 13; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                here++;
        samples++;
        unknown += here;
        if (here != 0)
            $display("MISS %s: %0d unknown output bits (%b)", when, here, outputs);
    endtask

    task automatic tick;
        #500 clk = 1'b1;
        #500 clk = 1'b0;
    endtask

    initial begin
        // power-up: every input unknown, no clock
        clk = 1'bx;
        rst_n = 1'bx;
        bias_ok = 1'bx;
        cmp = 1'bx;
        #10;

        // assert RST_N with the clock stopped
        rst_n = 1'b0;
        #10;
        sample("RST_N low, clock stopped");

        // clock in reset, inputs still unknown
        clk = 1'b0;
        for (int k = 0; k < 5; k++) begin
            tick;
            sample($sformatf("RST_N low, cycle %0d", k + 1));
        end

        // release with BIAS_OK low: the logic waits
        bias_ok = 1'b0;
        #200 rst_n = 1'b1;
        for (int k = 0; k < 8; k++) begin
            tick;
            sample($sformatf("released, BIAS_OK low, cycle %0d", k + 1));
        end

        // BIAS_OK high and a comparator that always answers low: search to DONE
        bias_ok = 1'b1;
        cmp = 1'b0;
        for (int k = 0; k < 40; k++) begin
            tick;
            sample($sformatf("search, cycle %0d", k + 1));
        end

        // re-assert RST_N after DONE, the clock stopped high
        clk = 1'b1;
        #100 rst_n = 1'b0;
        #10;
        sample("RST_N low after DONE");

        $display("reset test: %0d samples", samples);
        $display("result reset_unknown %0d", unknown);
        $finish;
    end

endmodule
