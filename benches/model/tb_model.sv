// khc_model testbench for the model bench

`timescale 1ns / 1ps

module tb_model #(
    parameter real STEP_NS = 100.0
);

    logic [7:0] code = 8'd0;
    logic       sign = 1'b0;
    logic [6:0] trim = 7'd0;
    logic       cal = 1'b0, half = 1'b0, bal = 1'b0, cmpck = 1'b0;
    real        ibias = 10e-6;
    logic       cmp, bias_ok;
    real        i_coil;

    khc_model #(.STEP_NS(STEP_NS)) dut (.*);

    string mode, out_name;
    int fd, word;

    // mean of i_coil over the next `span_ns`, sampled every 100 ns
    task automatic mean_current(input real span_ns, output real mean);
        real sum = 0.0;
        int n = 0;
        repeat ($rtoi(span_ns / 100.0)) begin
            #100;
            sum += i_coil;
            n++;
        end
        mean = sum / n;
    endtask

    // write (time, i_coil) every `every_ns` for `span_ns`
    task automatic record(input real every_ns, input real span_ns);
        repeat ($rtoi(span_ns / every_ns)) begin
            $fdisplay(fd, "%.9e %.9e", $realtime * 1e-9, i_coil);
            #(every_ns);
        end
    endtask

    // the power-up search on the model's comparator: the sign with the
    // magnitude at zero, then six magnitude bits, HALF on throughout
    task automatic search(output int found);
        logic s;
        cal = 1'b1;
        half = 1'b1;
        trim = 7'd0;
        #10 cmpck = 1'b1;
        #10 cmpck = 1'b0;
        s = cmp;
        trim[6] = s;
        for (int k = 5; k >= 0; k--) begin
            trim[k] = 1'b1;
            #10 cmpck = 1'b1;
            #10 cmpck = 1'b0;
            if (cmp != s)
                trim[k] = 1'b0;
        end
        cal = 1'b0;
        half = 1'b0;
        found = trim;
    endtask

    initial begin
        real i_mean;
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "tb_model: no +mode=");
        if (!$value$plusargs("out=%s", out_name))
            $fatal(1, "tb_model: no +out=");
        fd = $fopen(out_name, "w");
        if (fd == 0)
            $fatal(1, "tb_model: cannot write %s", out_name);
        wait (dut.ready === 1'b1);

        // trim word: given, or searched on the model
        if (!$value$plusargs("trim=%d", word)) begin
            search(word);
            $display("model trim search: trim_word %0d", word);
        end
        trim = word;
        #10;

        if (mode == "sweep") begin
            // static transfer at every code, SIGN = 0
            for (int c = 0; c < 256; c++) begin
                code = c;
                #10;
                $fdisplay(fd, "%0d %.9e", c, i_coil);
            end

        end else if (mode == "points") begin
            // settled currents after a step from code 0: +255 -255 +1 +4 -1 -4,
            // then +1 +4 at the second trim word
            static int codes[8] = '{255, 255, 1, 4, 1, 4, 1, 4};
            static int signs[8] = '{0, 1, 0, 0, 1, 1, 0, 0};
            int word2;
            if (!$value$plusargs("trim2=%d", word2))
                $fatal(1, "tb_model: no +trim2=");
            for (int k = 0; k < 8; k++) begin
                trim = k < 6 ? word : word2;
                code = 0;
                sign = signs[k];
                #200000;
                code = codes[k];
                #(codes[k] == 255 ? 1000000 : 3000000);
                mean_current(100000.0, i_mean);
                $fdisplay(fd, "%0d %0d %.9e", signs[k] ? -codes[k] : codes[k], trim, i_mean);
            end

        end else if (mode == "lsbstep") begin
            // one-LSB steps: code 0 to 1 at 50 us, 1 to 2 at 1.55 ms
            code = 0;
            record(1000.0, 50000.0);
            code = 1;
            record(1000.0, 1500000.0);
            code = 2;
            record(1000.0, 1000000.0);

        end else if (mode == "noise") begin
            // noise sequence at code 255 after 1 ms of settling
            real span_ms, every_ns;
            if (!$value$plusargs("span_ms=%f", span_ms))
                span_ms = 20.0;
            if (!$value$plusargs("every_ns=%f", every_ns))
                every_ns = 500.0;
            code = 255;
            #1000000;
            record(every_ns, span_ms * 1e6);

        end else begin
            $fatal(1, "tb_model: unknown mode %s", mode);
        end

        $fclose(fd);
        $display("tb_model: %s done", mode);
        $finish;
    end

endmodule
