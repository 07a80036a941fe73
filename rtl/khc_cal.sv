// khucoilbias offset calibration

`timescale 1ns / 1ps

module khc_cal (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, active low; released synchronously
    input  logic       bias_ok,   // from khc_bias, asynchronous to clk
    input  logic       cmp,       // from khc_comp: 1 = VG above VG0
    output logic [6:0] trim,      // {sign, magnitude[5:0]} to khc_ota
    output logic       cal,       // 1: OTA in CAL, DAC at 0, H-bridge freewheeling
    output logic       half,      // 1: half-LSB cell on (during the search)
    output logic       bal,       // 1: OTA first stage held balanced
    output logic       cmpck,     // comparator clock, one pulse per decision
    output logic       done,      // calibration finished
    output logic       trimsat    // magnitude ended at its full range (63)
);

    // reset synchroniser
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    logic rst_n_s;
    assign rst_n_s = rst_sync[1];

    // BIAS_OK synchroniser
    logic [1:0] bias_sync;
    always_ff @(posedge clk or negedge rst_n_s) begin
        if (!rst_n_s) bias_sync <= 2'b00;
        else          bias_sync <= {bias_sync[0], bias_ok};
    end
    logic bias_ok_s;
    assign bias_ok_s = bias_sync[1];

    // Each decision takes four cycles: phase 1 drops BAL, phase 3 raises
    // CMPCK (two cycles after BAL fell, for the open OTA to resolve) and the
    // next phase 0 reads CMP. Step 0 decides the sign with the magnitude at
    // zero, steps 1 to 6 the magnitude bits from the MSB.
    typedef enum logic [1:0] {S_WAIT, S_SEARCH, S_DONE} state_t;
    state_t     state;
    logic [2:0] step;
    logic [1:0] phase;

    always_ff @(posedge clk or negedge rst_n_s) begin
        if (!rst_n_s) begin
            state   <= S_WAIT;
            step    <= 3'd0;
            phase   <= 2'd0;
            trim    <= 7'd0;
            cal     <= 1'b1;
            half    <= 1'b0;
            bal     <= 1'b1;
            cmpck   <= 1'b0;
            done    <= 1'b0;
            trimsat <= 1'b0;
        end else if (state != S_WAIT && !done && !bias_ok_s) begin
            // Return to the wait state when BIAS_OK falls before DONE,
            // because a starved comparator may have answered. The
            // synchroniser shows the level at the last decision's CMPCK edge
            // one cycle after that decision is read, so the first cycle of
            // S_DONE still checks it before DONE rises.
            state   <= S_WAIT;
            step    <= 3'd0;
            phase   <= 2'd0;
            trim    <= 7'd0;
            half    <= 1'b0;
            bal     <= 1'b1;
            cmpck   <= 1'b0;
        end else begin
            case (state)
            S_WAIT: begin
                if (bias_ok_s) begin
                    state <= S_SEARCH;
                    step  <= 3'd0;
                    phase <= 2'd1;
                    trim  <= 7'd0;
                    half  <= 1'b1;
                    bal   <= 1'b1;
                end
            end

            S_SEARCH: begin
                phase <= phase + 2'd1;
                case (phase)
                2'd1: bal   <= 1'b0;
                2'd3: cmpck <= 1'b1;
                2'd0: begin
                    cmpck <= 1'b0;
                    bal   <= 1'b1;

                    // Keep or clear the trial bit. CMP = 1 means the residual
                    // is still positive; a set sign bit makes the correction
                    // positive, so a magnitude bit stays while CMP equals it.
                    if (step == 3'd0) begin
                        trim[6] <= cmp;
                    end else if (cmp != trim[6]) begin
                        trim[3'd6 - step] <= 1'b0;
                    end

                    // Set the next trial bit
                    if (step == 3'd6) begin
                        state <= S_DONE;
                    end else begin
                        step <= step + 3'd1;
                        trim[3'd5 - step] <= 1'b1;
                    end
                end
                default: ;
                endcase
            end

            S_DONE: begin
                cal     <= 1'b0;
                half    <= 1'b0;
                bal     <= 1'b0;
                cmpck   <= 1'b0;
                done    <= 1'b1;
                trimsat <= (trim[5:0] == 6'h3f);
            end

            default: state <= S_WAIT;
            endcase
        end
    end

endmodule
