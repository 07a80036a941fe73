// khc_cal testbench around the model

`timescale 1ns / 1ps

module tb_khc_cal;

    localparam real IBIAS_ON = 10e-6;
    localparam real IBIAS_OFF = 1e-6;
    localparam int TIMEOUT_CYCLES = 400;

    // clock
    real period_ns = 1000.0;
    logic clk = 1'b0;
    always #(period_ns / 2.0) clk = ~clk;

    // logic and model
    logic       rst_n;
    logic [6:0] trim;
    logic       cal, half, bal, cmpck, done, trimsat;
    logic       cmp, bias_ok;
    real        ibias = 0.0;
    real        i_coil;

    khc_cal dut (
        .clk(clk), .rst_n(rst_n), .bias_ok(bias_ok), .cmp(cmp),
        .trim(trim), .cal(cal), .half(half), .bal(bal), .cmpck(cmpck),
        .done(done), .trimsat(trimsat));

    khc_model model (
        .code(8'd0), .sign(1'b0), .trim(trim), .cal(cal), .half(half),
        .bal(bal), .cmpck(cmpck), .ibias(ibias), .cmp(cmp),
        .bias_ok(bias_ok), .i_coil(i_coil));

    // tallies
    int checks = 0;
    int failures = 0;
    int cases = 0;
    string case_name;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("MISS %s: %s", case_name, what);
        end
    endtask

    // trim weights from the model's parameters
    real lsb_v, half_v, step_error_v, range_v;
    real level[64];

    task automatic read_weights;
        real worst;
        for (int m = 0; m < 64; m++) begin
            level[m] = 0.0;
            for (int k = 0; k < 6; k++)
                if (m[k]) level[m] += model.trim_w[k];
        end
        lsb_v = model.trim_w[0];
        half_v = model.trim_half_v;
        worst = 0.0;
        for (int m = 0; m < 63; m++)
            if ((level[m + 1] - level[m] - lsb_v) > worst)
                worst = level[m + 1] - level[m] - lsb_v;
            else if (-(level[m + 1] - level[m] - lsb_v) > worst)
                worst = -(level[m + 1] - level[m] - lsb_v);
        step_error_v = worst + ((half_v - 0.5 * lsb_v) > 0 ? half_v - 0.5 * lsb_v
                                                           : 0.5 * lsb_v - half_v);
        range_v = level[63] + half_v;
    endtask

    // Expected word: the largest magnitude whose trial the comparator keeps,
    // found by a linear scan of the trim law (HALF on during the search)
    function automatic logic [6:0] expected_word(input real vos);
        logic sign;
        int best;
        sign = (vos - half_v) > 0.0;
        best = 0;
        for (int m = 1; m < 64; m++)
            if (sign ? (vos - (level[m] - half_v) > 0.0)
                     : !(vos + (level[m] - half_v) > 0.0))
                best = m;
        return {sign, best[5:0]};
    endfunction

    // edge counter and DONE's rise
    int      edges = 0;
    int      done_edges;
    realtime done_time;
    always @(posedge clk) edges++;
    always @(posedge done) begin
        done_time = $realtime;
        done_edges = edges;
    end

    // protocol monitor: CMPCK rises two cycles after BAL falls, only in
    // CAL, and never with DONE
    realtime bal_fall_time = 0;
    int      protocol_errors = 0;
    always @(negedge bal) bal_fall_time = $realtime;
    always @(posedge cmpck) begin
        if (bal !== 1'b0 || cal !== 1'b1 || done !== 1'b0 || half !== 1'b1)
            protocol_errors++;
        if ($realtime - bal_fall_time < 2.0 * period_ns - 1.0 ||
            $realtime - bal_fall_time > 2.0 * period_ns + 1.0)
            protocol_errors++;
    end

    // decisions taken by a starved comparator, and restarts of the search
    realtime starved_time = -1.0;
    realtime restart_time = -1.0;
    int      starved_decisions = 0;
    always @(posedge cmpck)
        if (!bias_ok) begin
            starved_decisions++;
            starved_time = $realtime;
        end
    always @(negedge half) begin
        #1;
        if (rst_n === 1'b1 && done === 1'b0 && cal === 1'b1 && bal === 1'b1 && trim === 7'd0)
            restart_time = $realtime;
    end

    // scenario of one case
    real     vos_lsb;
    real     release_fraction;
    real     bias_delay_cycles;      // BIAS_OK's rise after RST_N's release; < 0: already high
    real     drop_start_cycles;      // BIAS_OK drop after RST_N's release; < 0: none
    real     drop_cycles;
    int      bounce_count;
    int      bounce_seed;
    logic    starved_answer;
    real     reset_pulse_cycles;     // RST_N re-asserted after its release; < 0: never
    real     reset_pulse_length;

    task automatic default_scenario;
        vos_lsb = 0.0;
        release_fraction = 0.3;
        bias_delay_cycles = -1.0;
        drop_start_cycles = -1.0;
        drop_cycles = 0.0;
        bounce_count = 0;
        bounce_seed = 1;
        starved_answer = 1'b0;
        reset_pulse_cycles = -1.0;
        reset_pulse_length = 0.0;
    endtask

    // fixed-seed pseudo-random draws for the bounces
    int random_state;
    function automatic int next_random;
        random_state = random_state * 1103515245 + 12345;
        return (random_state >>> 8) & 32'h7fff;
    endfunction

    // BIAS_OK through the model's IBIAS: late, bouncing, dropped
    realtime release_time;
    realtime last_bias_rise;
    task automatic drive_bias;
        random_state = bounce_seed;
        if (bias_delay_cycles >= 0.0) begin
            #(bias_delay_cycles * period_ns);
            for (int k = 0; k < bounce_count; k++) begin
                ibias = IBIAS_ON;
                last_bias_rise = $realtime;
                #((0.2 + 0.01 * (next_random() % 600)) * period_ns);
                ibias = IBIAS_OFF;
                #((0.2 + 0.01 * (next_random() % 600)) * period_ns);
            end
            ibias = IBIAS_ON;
            last_bias_rise = $realtime;
        end
        if (drop_start_cycles >= 0.0) begin
            #(drop_start_cycles * period_ns - ($realtime - release_time));
            ibias = IBIAS_OFF;
            #(drop_cycles * period_ns);
            ibias = IBIAS_ON;
            last_bias_rise = $realtime;
        end
    endtask

    // RST_N re-asserted during the search
    realtime second_release = -1.0;
    int      second_release_edges;
    task automatic drive_reset_pulse;
        if (reset_pulse_cycles >= 0.0) begin
            #(reset_pulse_cycles * period_ns);
            rst_n = 1'b0;
            #1;
            check(trim === 7'd0 && cal === 1'b1 && half === 1'b0 && bal === 1'b1 &&
                  cmpck === 1'b0 && done === 1'b0 && trimsat === 1'b0,
                  "outputs at their reset levels 1 ns after RST_N falls");
            #(reset_pulse_length * period_ns - 1.0);
            rst_n = 1'b1;
            second_release = $realtime;
            second_release_edges = edges;
        end
    endtask

    // one calibration from reset to DONE, with every check on its result
    task automatic run_case(input string name);
        int      release_edges;
        logic [6:0] want, got_word;
        real     vos, residual, bound;
        bit      finished;

        case_name = name;
        cases++;
        vos = vos_lsb * lsb_v;

        // hold reset with the inputs of the case
        rst_n = 1'b0;
        ibias = bias_delay_cycles < 0.0 ? IBIAS_ON : IBIAS_OFF;
        model.vos_v = vos;
        model.cmp_starved = starved_answer;
        repeat (3) @(posedge clk);
        #1;
        check(trim === 7'd0 && cal === 1'b1 && half === 1'b0 && bal === 1'b1 &&
              cmpck === 1'b0 && done === 1'b0 && trimsat === 1'b0,
              "outputs at their reset levels");

        // release RST_N between two edges
        @(posedge clk);
        #(release_fraction * period_ns);
        rst_n = 1'b1;
        release_time = $realtime;
        last_bias_rise = bias_delay_cycles < 0.0 ? release_time : -1.0;
        release_edges = edges;
        second_release = -1.0;
        protocol_errors = 0;
        starved_decisions = 0;
        starved_time = -1.0;
        restart_time = -1.0;
        finished = 1'b0;

        fork
            drive_bias;
            drive_reset_pulse;
        join

        // wait for DONE
        for (int k = 0; k < TIMEOUT_CYCLES && !finished; k++) begin
            @(posedge clk);
            #1;
            finished = done === 1'b1;
        end
        check(finished, "DONE rises");
        if (!finished)
            return;

        // hold three cycles: DONE and the word stay
        got_word = trim;
        repeat (3) @(posedge clk);
        #1;
        check(done === 1'b1 && trim === got_word && cal === 1'b0 && half === 1'b0 &&
              bal === 1'b0 && cmpck === 1'b0, "DONE, CAL, HALF, BAL and the word hold after DONE");

        // word, residual and TRIMSAT
        want = expected_word(vos);
        check(trim === want, $sformatf("word %b, expected %b (offset %.2f LSB)", trim, want, vos_lsb));
        bound = 0.5 * lsb_v + step_error_v + 1e-12;
        residual = model.v_res();
        if (vos <= range_v && vos >= -range_v)
            check(residual <= bound && residual >= -bound,
                  $sformatf("residual %.3f LSB, bound %.3f LSB", residual / lsb_v, bound / lsb_v));
        check(trimsat === (trim[5:0] == 6'h3f), $sformatf("TRIMSAT %b with the word %b", trimsat, trim));

        // cycles to DONE
        if (second_release >= 0.0)
            check(done_edges - second_release_edges == 34,
                  $sformatf("%0d cycles from the second release to DONE, expected 34",
                            done_edges - second_release_edges));
        else if (bias_delay_cycles < 0.0 && drop_start_cycles < 0.0)
            check(done_edges - release_edges == 34,
                  $sformatf("%0d cycles from the release to DONE, expected 34 (at most 40)",
                            done_edges - release_edges));
        else
            // the BIAS_OK synchroniser is held until the reset synchroniser
            // lets go, two edges after the release
            check(done_time - last_bias_rise <= 32.0 * period_ns ||
                  done_time - release_time <= 34.0 * period_ns,
                  $sformatf("DONE %.2f cycles after BIAS_OK's last rise and %.2f after the release, expected at most 32 or 34",
                            (done_time - last_bias_rise) / period_ns,
                            (done_time - release_time) / period_ns));

        // a starved decision is never kept
        if (starved_decisions > 0)
            check(restart_time > starved_time && starved_time < done_time,
                  "a restart follows the last decision with BIAS_OK low");

        check(protocol_errors == 0, $sformatf("%0d protocol errors on CMPCK", protocol_errors));
    endtask

    // a drop after DONE changes nothing
    task automatic run_late_drop(input string name, input real offset_lsb);
        logic [6:0] word;
        default_scenario;
        vos_lsb = offset_lsb;
        run_case(name);
        word = trim;
        ibias = IBIAS_OFF;
        repeat (5) @(posedge clk);
        ibias = IBIAS_ON;
        repeat (5) @(posedge clk);
        #1;
        check(done === 1'b1 && cal === 1'b0 && trim === word, "a BIAS_OK drop after DONE changes nothing");
    endtask

    // the whole suite at one clock period
    task automatic run_suite(input real period);
        real drop_offsets[4] = '{-2.5, -1.05, -0.5, 0.25};
        real drop_lengths[2] = '{1.1, 3.0};
        real r15_offsets[5] = '{17.3, -40.6, -0.2, 0.7, -63.2};
        real release_fractions[4] = '{0.01, 0.3, 0.7, 0.99};
        real late_delays[6] = '{0.0, 1.3, 4.6, 10.2, 27.7, 55.5};
        real reset_lengths[2] = '{0.2, 2.5};
        real pulse_fractions[2] = '{0.3, 0.8};
        int first_checks, first_failures;
        real cmpck_cycles;

        period_ns = period;
        repeat (2) @(posedge clk);
        first_checks = checks;
        first_failures = failures;
        $display("suite at %.0f ns: starting", period);

        // offset over the whole trim range, 0.25 LSB apart
        for (int k = -264; k <= 264; k++) begin
            default_scenario;
            vos_lsb = 0.25 * k;
            run_case($sformatf("range %.2f LSB, %.0f ns", vos_lsb, period));
        end

        // offset across +-3 LSB, 0.1 LSB apart (review R2)
        for (int k = -30; k <= 30; k++) begin
            default_scenario;
            vos_lsb = 0.1 * k;
            run_case($sformatf("fine %.1f LSB, %.0f ns", vos_lsb, period));
        end
        $display("suite at %.0f ns: offsets done, %0d checks, %0d failures", period,
                 checks - first_checks, failures - first_failures);

        // RST_N released at any point of the cycle
        foreach (release_fractions[i]) begin
            default_scenario;
            vos_lsb = 9.6;
            release_fraction = release_fractions[i];
            run_case($sformatf("release at %.2f of a cycle, %.0f ns", release_fraction, period));
        end

        // BIAS_OK late
        foreach (late_delays[i]) begin
            default_scenario;
            vos_lsb = -21.4;
            bias_delay_cycles = late_delays[i];
            run_case($sformatf("BIAS_OK %.1f cycles late, %.0f ns", bias_delay_cycles, period));
        end

        // BIAS_OK bouncing before it stays
        for (int k = 1; k <= 40; k++) begin
            default_scenario;
            vos_lsb = 0.37 * k - 7.0;
            bias_delay_cycles = 0.5 * k;
            bounce_count = 1 + k % 8;
            bounce_seed = k;
            starved_answer = k[0];
            run_case($sformatf("BIAS_OK bouncing %0d times, seed %0d, %.0f ns", bounce_count, k, period));
        end

        // BIAS_OK dropped at every decision, the comparator answering one
        // way while it is low (review R15)
        foreach (r15_offsets[o])
            for (int decision = 0; decision < 7; decision++)
                foreach (drop_offsets[d])
                    foreach (drop_lengths[l])
                        for (int answer = 0; answer < 2; answer++) begin
                            default_scenario;
                            vos_lsb = r15_offsets[o];
                            cmpck_cycles = (1.0 - release_fraction) + 7 + 4 * decision;
                            drop_start_cycles = cmpck_cycles + drop_offsets[d];
                            drop_cycles = drop_lengths[l];
                            starved_answer = answer[0];
                            run_case($sformatf("drop at decision %0d%+.2f, %.1f cycles, answer %0d, %.1f LSB, %.0f ns",
                                               decision, drop_offsets[d], drop_cycles, answer,
                                               vos_lsb, period));
                        end

        // drops after DONE
        run_late_drop($sformatf("drop after DONE, 12.2 LSB, %.0f ns", period), 12.2);
        run_late_drop($sformatf("drop after DONE, -63.9 LSB, %.0f ns", period), -63.9);

        // RST_N re-asserted at every cycle of the search
        for (int cycle = 1; cycle <= 36; cycle++)
            foreach (reset_lengths[l])
                foreach (pulse_fractions[f]) begin
                    default_scenario;
                    vos_lsb = -5.55 + 0.7 * cycle;
                    reset_pulse_cycles = cycle + pulse_fractions[f];
                    reset_pulse_length = reset_lengths[l];
                    run_case($sformatf("RST_N low at cycle %.1f for %.1f cycles, %.0f ns",
                                       reset_pulse_cycles, reset_pulse_length, period));
                end

        // TRIMSAT at both ends
        for (int end_sign = -1; end_sign <= 1; end_sign += 2) begin
            default_scenario;
            vos_lsb = end_sign * (range_v / lsb_v + 0.1);
            run_case($sformatf("just past the %s end, %.0f ns", end_sign > 0 ? "upper" : "lower", period));
            default_scenario;
            vos_lsb = end_sign * 200.0;
            run_case($sformatf("far past the %s end, %.0f ns", end_sign > 0 ? "upper" : "lower", period));
            check(trimsat === 1'b1 && trim[5:0] == 6'h3f && trim[6] == (end_sign > 0),
                  "TRIMSAT with the full word at the end of the range");
            default_scenario;
            vos_lsb = end_sign * (level[62] / lsb_v);
            run_case($sformatf("at magnitude 62, %s, %.0f ns", end_sign > 0 ? "upper" : "lower", period));
            check(trimsat === 1'b0 && trim[5:0] == 6'd62, "no TRIMSAT at magnitude 62");
        end

        $display("suite at %.0f ns: %0d checks, %0d failures", period,
                 checks - first_checks, failures - first_failures);
    endtask

    // dense offset sweep at 1 MHz, with the worst residual in range
    task automatic run_sweep(input real step_lsb);
        int  count;
        real worst, worst_offset, residual;
        count = $rtoi((range_v / lsb_v + 2.0) / step_lsb);
        worst = 0.0;
        worst_offset = 0.0;
        for (int k = -count; k <= count; k++) begin
            default_scenario;
            vos_lsb = step_lsb * k;
            run_case($sformatf("sweep %.3f LSB", vos_lsb));
            residual = model.v_res() / lsb_v;
            if (residual < 0.0)
                residual = -residual;
            if (vos_lsb * lsb_v <= range_v && vos_lsb * lsb_v >= -range_v && residual > worst) begin
                worst = residual;
                worst_offset = vos_lsb;
            end
            if (k % 2000 == 0)
                $display("sweep at %.2f LSB: %0d checks, %0d failures", vos_lsb, checks, failures);
        end
        $display("sweep worst residual %.4f LSB at an offset of %.2f LSB, bound %.4f LSB",
                 worst, worst_offset, (0.5 * lsb_v + step_error_v) / lsb_v);
    endtask

    real sweep_step_lsb;

    initial begin
        rst_n = 1'b0;
        #10;
        read_weights;
        $display("trim LSB %.2f uV, half cell %.2f uV, worst step error %.3f LSB, range +-%.2f mV",
                 lsb_v * 1e6, half_v * 1e6, step_error_v / lsb_v, range_v * 1e3);

        if ($value$plusargs("sweep_step_lsb=%f", sweep_step_lsb)) begin
            run_sweep(sweep_step_lsb);
            $display("result cases %0d", cases);
            $display("result checks %0d", checks);
            $display("result failures %0d", failures);
            $finish;
        end

        // Run at 1 MHz, then at 0.8 and 1.2 MHz, the spread of an untrimmed
        // on-chip RC oscillator, the least exact clock an integrator would
        // divide down for the calibration.
        run_suite(1000.0);
        run_suite(1250.0);
        run_suite(833.333);

        $display("result cases %0d", cases);
        $display("result checks %0d", checks);
        $display("result failures %0d", failures);
        $finish;
    end

endmodule
