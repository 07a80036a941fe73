// khc_cal -- start-up offset calibration of khucoilbias
//
// At reset release (RST_N synchronised here) the OTA is held in its CAL
// state (inputs shorted, Miller capacitor out, DAC forced to 0, H-bridge
// freewheeling). Once BIAS_OK (synchronised here) is high, a
// successive-approximation search runs on the 7-bit trim word:
//   decision 0: the sign bit TRIM[6], taken with the magnitude at zero;
//   decisions 1..6: the magnitude bits TRIM[5:0], MSB first.
// Each decision takes PERIOD = 4 clock cycles:
//   phase 0: the trial word is applied and BAL is raised (the OTA's first
//            stage is held at its trip point);
//   phase 1: BAL falls, the open OTA starts to resolve;
//   phase 3: CMPCK rises, 2 clock cycles (2 us at 1 MHz) after BAL fell: the
//            comparator decides VG > VG0 and holds its answer in its latch;
//   next phase 0: CMP is read, the trial bit kept or cleared.
// HALF is high during the whole search, so that the OTA's half-LSB cell
// centres the final residual in +-1/2 LSB once it is switched off.
//
// Trim law of khc_ota: correction = s * (M - HALF/2) * LSB, s = +1 when
// TRIM[6] = 1; a positive correction lowers VG. CMP = 1 means VG > VG0,
// i.e. the residual offset is still positive. Hence:
//   sign decision:   TRIM[6] <= CMP
//   magnitude bit:   kept when CMP == TRIM[6] (not yet corrected enough)
//
// Cycle count from reset release to DONE: 2 (RST_N synchroniser) +
// 2 (BIAS_OK synchroniser, overlapping when BIAS_OK is already high) +
// 7 decisions x 4 + 1 = 33 at the most when BIAS_OK is already high.
//
// Outputs are registered, and all of them are defined while RST_N is low.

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

    localparam int PERIOD = 4;

    // reset synchroniser: asynchronous assertion, synchronous release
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

    typedef enum logic [1:0] {S_WAIT, S_SEARCH, S_DONE} state_t;
    state_t     state;
    logic [2:0] step;     // 0: sign, 1..6: magnitude bits 5..0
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
        end else begin
            case (state)
            S_WAIT: begin
                if (bias_sync[1]) begin
                    state <= S_SEARCH;
                    step  <= 3'd0;
                    phase <= 2'd1;
                    trim  <= 7'd0;       // sign trial: magnitude zero, sign 0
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
                    // read the decision of the previous phase 3
                    cmpck <= 1'b0;
                    bal   <= 1'b1;
                    if (step == 3'd0) begin
                        trim[6] <= cmp;
                    end else if (cmp != trim[6]) begin
                        trim[3'd6 - step] <= 1'b0;
                    end
                    if (step == 3'd6) begin
                        state <= S_DONE;
                    end else begin
                        step <= step + 3'd1;
                        trim[3'd5 - step] <= 1'b1;   // next trial bit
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
