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
    localparam logic [4:0] WAIT_CYCLES = 5'd12;
    localparam logic [4:0] CHANGE_RESULTS = 5'd2;
    localparam logic [4:0] DRAIN_CYCLES = 5'd6;

    localparam logic [2:0] WAIT   = 3'd0;
    localparam logic [2:0] SEARCH = 3'd1;
    localparam logic [2:0] CHANGE = 3'd2;
    localparam logic [2:0] DRAIN  = 3'd3;
    localparam logic [2:0] READY  = 3'd4;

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
    // The strobe fires on the rising edge, and COMP goes straight into its flop on the falling edge.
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
    logic [4:0] count;
    logic [2:0] bit_index;
    logic [1:0] strobes;
    logic [1:0] votes;
    logic [5:0] code_a, code_b;

    // The window flop marks the period whose falling edge holds the searched OTA's result.
    // OTA A amplifies with PP high, so its result is held while PP is low. PP alternates, so the
    // next capture of PP is the inverse of the last one.
    logic window, decide, majority, last_strobe, comp_high, sel_next, unused;
    logic [5:0] code, trial_bit, next_code;

    assign unused = (state > READY) || (bit_index > 3'd5) || (strobes == 2'd3) || (votes == 2'd3)
                  || (count > WAIT_CYCLES);

    assign majority    = (bit_index <= 3'd1);
    assign last_strobe = majority ? (strobes == 2'd2) : 1'b1;
    assign comp_high   = majority ? ((votes + {1'b0, comp_held}) >= 2'd2) : comp_held;
    assign decide      = (state == SEARCH) && window && last_strobe;
    assign sel_next    = sel || (decide && (bit_index == 3'd0));

    assign code      = sel ? code_b : code_a;
    assign trial_bit = 6'd1 << bit_index;
    assign next_code = (comp_high ? (code & ~trial_bit) : code)
                     | ((bit_index != 3'd0) ? (trial_bit >> 1) : 6'd0);

    always_ff @(posedge lclk or negedge sync_second) begin
        if (!sync_second) window <= 1'b0;
        else              window <= (!unused) && ((~phase_held) == sel_next);
    end

    always_ff @(posedge lclk or negedge sync_second) begin
        if (!sync_second) begin
            state     <= WAIT;
            count     <= 5'd0;
            bit_index <= 3'd5;
            strobes   <= 2'd0;
            votes     <= 2'd0;
            code_a    <= MIDCODE;
            code_b    <= MIDCODE;
            sel       <= 1'b0;
        end else if (unused) begin

            // Restart from an unused state
            state     <= WAIT;
            count     <= 5'd0;
            bit_index <= 3'd5;
            strobes   <= 2'd0;
            votes     <= 2'd0;
            code_a    <= MIDCODE;
            code_b    <= MIDCODE;
            sel       <= 1'b0;
        end else begin
            case (state)

                // Let the summers' output common mode settle with both trims at mid-code
                WAIT: begin
                    count <= count + 5'd1;
                    if (count == WAIT_CYCLES - 5'd1) begin
                        count <= 5'd0;
                        state <= SEARCH;
                    end
                end

                // Keep the code that the trim latches passed on the falling edge, or collect a vote
                SEARCH: begin
                    if (decide) begin
                        strobes <= 2'd0;
                        votes   <= 2'd0;
                        if (sel) code_b <= next_code;
                        else     code_a <= next_code;

                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 3'd1;
                        end else if (!sel) begin
                            bit_index <= 3'd5;
                            sel       <= 1'b1;
                            state     <= CHANGE;
                        end else begin
                            state <= DRAIN;
                        end
                    end else if (window) begin
                        strobes <= strobes + 2'd1;
                        votes   <= votes + {1'b0, comp_held};
                    end
                end

                // Skip the result that the comparator took on OTA A as SEL moved to OTA B, and one more
                // while OTA B's output common mode recovers from the comparator's joining
                CHANGE: begin
                    if (window) begin
                        count <= count + 5'd1;
                        if (count == CHANGE_RESULTS - 5'd1) begin
                            count <= 5'd0;
                            state <= SEARCH;
                        end
                    end
                end

                // Refill the delay line with samples taken after calibration
                DRAIN: begin
                    count <= count + 5'd1;
                    if (count == DRAIN_CYCLES - 5'd1) begin
                        count <= 5'd0;
                        state <= READY;
                    end
                end

                READY: ;

                default: ;
            endcase
        end
    end

    // Pass the trial code while LCLK is low
    // A decision reaches its trim array inside the searched OTA's reset period, half a period
    // after the strobe, so the next amplify period already runs at the new code. The latches
    // close on the rising edge, before the search registers take the same code. They need no
    // reset of their own: in reset the codes sit at mid-code, and the phase generator holds
    // LCLK low while EN is low, so the latches are open.
    always_latch begin
        if (!lclk) begin
            trima = (decide && !sel) ? next_code : code_a;
            trimb = (decide && sel) ? next_code : code_b;
        end
    end

    // Drive CAL and DONE on the falling edge
    // Both change while LCLK is low, so the strobe gate never sees a runt pulse.
    always_ff @(negedge lclk or negedge sync_second) begin
        if (!sync_second) begin
            cal  <= 1'b0;
            done <= 1'b0;
        end else begin
            cal  <= (state == WAIT) || (state == SEARCH) || (state == CHANGE);
            done <= (state == READY);
        end
    end

endmodule
