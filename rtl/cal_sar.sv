// Offset calibration search

`timescale 1ns / 1ps

module cal_sar (
    input  logic       lclk,
    input  logic       en,
    input  logic       biasok,
    input  logic       pp,
    input  logic       comp,
    output logic [5:0] trima,
    output logic [5:0] trimb,
    output logic       cal,
    output logic       sel,
    output logic       done
);

    localparam logic [5:0] MIDCODE = 6'd32;
    localparam logic [5:0] WAIT_CYCLES = 6'd24;
    localparam logic [2:0] DRAIN_CYCLES = 3'd6;

    localparam logic [2:0] WAIT    = 3'd0;
    localparam logic [2:0] COLLECT = 3'd1;
    localparam logic [2:0] APPLY   = 3'd2;
    localparam logic [2:0] DRAIN   = 3'd3;
    localparam logic [2:0] READY   = 3'd4;

    // Synchronize the reset release
    logic power_good;
    logic sync_first, sync_second;

    assign power_good = en & biasok;

    always_ff @(posedge lclk or negedge power_good) begin
        if (!power_good) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_second <= sync_first;
        end
    end

    // Capture the comparator and the phase
    // The strobe fires on the rising edge, so COMP and PP are taken half a period later.
    logic comp_held, phase_held;

    always_ff @(negedge lclk or negedge sync_second) begin
        if (!sync_second) begin
            comp_held  <= 1'b0;
            phase_held <= 1'b0;
        end else begin
            comp_held  <= comp;
            phase_held <= pp;
        end
    end

    // Search state
    // Keep the 3-bit state code through synthesis, so unused states still restart the search.
    (* fsm_encoding = "none" *) logic [2:0] state;
    logic [5:0] count;
    logic [2:0] bit_index;
    logic [1:0] strobes;
    logic [1:0] votes;
    logic       stale;
    logic       decision;

    // A decision on the searched OTA is ready when the previous strobe ended its amplify
    // period. OTA A amplifies with PP high, so its result is seen while PP is low.
    logic decision_ready, reset_starts, majority, last_strobe, comp_high, unused;
    logic [5:0] code, trial_bit, next_code;

    assign unused = (state > READY) || (bit_index > 3'd5) || (strobes == 2'd3) || (votes == 2'd3);

    assign decision_ready = (phase_held == sel);
    assign reset_starts   = (phase_held != sel);
    assign majority       = (bit_index <= 3'd1);
    assign last_strobe    = majority ? (strobes == 2'd2) : 1'b1;
    assign comp_high      = majority ? ((votes + {1'b0, comp_held}) >= 2'd2) : comp_held;

    assign code      = sel ? trimb : trima;
    assign trial_bit = 6'd1 << bit_index;
    assign next_code = (decision ? (code & ~trial_bit) : code)
                     | ((bit_index != 3'd0) ? (trial_bit >> 1) : 6'd0);

    always_ff @(posedge lclk or negedge sync_second) begin
        if (!sync_second) begin
            state     <= WAIT;
            count     <= 6'd0;
            bit_index <= 3'd5;
            strobes   <= 2'd0;
            votes     <= 2'd0;
            stale     <= 1'b0;
            decision  <= 1'b0;
            trima     <= MIDCODE;
            trimb     <= MIDCODE;
            sel       <= 1'b0;
        end else if (unused) begin

            // Restart from an unused state
            state     <= WAIT;
            count     <= 6'd0;
            bit_index <= 3'd5;
            strobes   <= 2'd0;
            votes     <= 2'd0;
            stale     <= 1'b0;
            decision  <= 1'b0;
            trima     <= MIDCODE;
            trimb     <= MIDCODE;
            sel       <= 1'b0;
        end else begin
            case (state)

                // Let references and CMFB settle with both trims at mid-code
                WAIT: begin
                    count <= count + 6'd1;
                    if (count == WAIT_CYCLES - 6'd1) begin
                        count <= 6'd0;
                        state <= COLLECT;
                    end
                end

                // Collect one strobe, or three for the last two bits
                COLLECT: begin
                    if (decision_ready) begin
                        if (stale) begin
                            stale <= 1'b0;
                        end else if (last_strobe) begin
                            decision <= comp_high;
                            strobes  <= 2'd0;
                            votes    <= 2'd0;
                            state    <= APPLY;
                        end else begin
                            strobes <= strobes + 2'd1;
                            votes   <= votes + {1'b0, comp_held};
                        end
                    end
                end

                // Apply the next trial code as the searched OTA enters reset
                // The first result after a code change still shows the old code, so it is skipped.
                APPLY: begin
                    if (reset_starts) begin
                        if (sel) trimb <= next_code;
                        else     trima <= next_code;

                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 3'd1;
                            stale     <= 1'b1;
                            state     <= COLLECT;
                        end else if (!sel) begin
                            bit_index <= 3'd5;
                            sel       <= 1'b1;
                            state     <= COLLECT;
                        end else begin
                            state <= DRAIN;
                        end
                    end
                end

                // Refill the delay line with samples taken after calibration
                DRAIN: begin
                    count <= count + 6'd1;
                    if (count == {3'd0, DRAIN_CYCLES} - 6'd1) begin
                        count <= 6'd0;
                        state <= READY;
                    end
                end

                READY: ;

                default: ;
            endcase
        end
    end

    // Drive CAL and DONE on the falling edge
    // Both change while LCLK is low, so the strobe gate never sees a runt pulse.
    always_ff @(negedge lclk or negedge sync_second) begin
        if (!sync_second) begin
            cal  <= 1'b0;
            done <= 1'b0;
        end else begin
            cal  <= (state == WAIT) || (state == COLLECT) || (state == APPLY);
            done <= (state == READY);
        end
    end

endmodule
