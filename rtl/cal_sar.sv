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

    localparam logic [2:0] WAIT   = 3'd0;
    localparam logic [2:0] SEARCH = 3'd1;
    localparam logic [2:0] DRAIN  = 3'd2;
    localparam logic [2:0] READY  = 3'd3;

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

    // Search state, one set for each OTA (index 0 is OTA A, 1 is OTA B)
    // Keep the 3-bit state code through synthesis, so unused states still restart the search.
    (* fsm_encoding = "none" *) logic [2:0] state;
    logic [5:0] count;
    logic [2:0] bit_index [2];
    logic [1:0] strobes [2];
    logic [1:0] votes [2];
    logic       stale [2];
    logic       pending [2];
    logic       decision [2];
    logic       finished [2];

    // Both OTAs are searched at once, each on its own periods. At a rising edge the held
    // strobe ended the amplify period of OTA phase_held (OTA A amplifies with PP high), and
    // the other OTA ends its amplify period and enters reset, where a new code may start.
    logic result_ota, reset_ota, unused;
    logic majority [2];
    logic last_strobe [2];
    logic comp_high [2];
    logic [5:0] code [2];
    logic [5:0] trial_bit [2];
    logic [5:0] next_code [2];

    assign result_ota = phase_held;
    assign reset_ota  = ~phase_held;

    assign code[0] = trima;
    assign code[1] = trimb;

    always_comb begin
        unused = (state > READY);
        for (int i = 0; i < 2; i++) begin
            unused = unused || (bit_index[i] > 3'd5) || (strobes[i] == 2'd3) || (votes[i] == 2'd3);
            majority[i]    = (bit_index[i] <= 3'd1);
            last_strobe[i] = majority[i] ? (strobes[i] == 2'd2) : 1'b1;
            comp_high[i]   = majority[i] ? ((votes[i] + {1'b0, comp_held}) >= 2'd2) : comp_held;
            trial_bit[i]   = 6'd1 << bit_index[i];
            next_code[i]   = (decision[i] ? (code[i] & ~trial_bit[i]) : code[i])
                           | ((bit_index[i] != 3'd0) ? (trial_bit[i] >> 1) : 6'd0);
        end
    end

    always_ff @(posedge lclk or negedge sync_second) begin
        if (!sync_second) begin
            state <= WAIT;
            count <= 6'd0;
            trima <= MIDCODE;
            trimb <= MIDCODE;
            for (int i = 0; i < 2; i++) begin
                bit_index[i] <= 3'd5;
                strobes[i]   <= 2'd0;
                votes[i]     <= 2'd0;
                stale[i]     <= 1'b0;
                pending[i]   <= 1'b0;
                decision[i]  <= 1'b0;
                finished[i]  <= 1'b0;
            end
        end else if (unused) begin

            // Restart from an unused state
            state <= WAIT;
            count <= 6'd0;
            trima <= MIDCODE;
            trimb <= MIDCODE;
            for (int i = 0; i < 2; i++) begin
                bit_index[i] <= 3'd5;
                strobes[i]   <= 2'd0;
                votes[i]     <= 2'd0;
                stale[i]     <= 1'b0;
                pending[i]   <= 1'b0;
                decision[i]  <= 1'b0;
                finished[i]  <= 1'b0;
            end
        end else begin
            case (state)

                // Let references and CMFB settle with both trims at mid-code
                WAIT: begin
                    count <= count + 6'd1;
                    if (count == WAIT_CYCLES - 6'd1) begin
                        count <= 6'd0;
                        state <= SEARCH;
                    end
                end

                SEARCH: begin

                    // Collect one strobe, or three for the last two bits
                    // The first result after a code change still shows the old code, so it is skipped.
                    if (!finished[result_ota] && !pending[result_ota]) begin
                        if (stale[result_ota]) begin
                            stale[result_ota] <= 1'b0;
                        end else if (last_strobe[result_ota]) begin
                            decision[result_ota] <= comp_high[result_ota];
                            pending[result_ota]  <= 1'b1;
                            strobes[result_ota]  <= 2'd0;
                            votes[result_ota]    <= 2'd0;
                        end else begin
                            strobes[result_ota] <= strobes[result_ota] + 2'd1;
                            votes[result_ota]   <= votes[result_ota] + {1'b0, comp_held};
                        end
                    end

                    // Apply the next trial code as its OTA enters reset
                    if (pending[reset_ota]) begin
                        if (reset_ota) trimb <= next_code[1];
                        else           trima <= next_code[0];
                        pending[reset_ota] <= 1'b0;

                        if (bit_index[reset_ota] != 3'd0) begin
                            bit_index[reset_ota] <= bit_index[reset_ota] - 3'd1;
                            stale[reset_ota]     <= 1'b1;
                        end else begin
                            finished[reset_ota] <= 1'b1;
                        end
                    end

                    if (finished[0] && finished[1]) state <= DRAIN;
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

    // Drive CAL, SEL and DONE on the falling edge
    // All three change while LCLK is low, so the strobe gate never sees a runt pulse. SEL
    // follows the OTA that amplifies in the present period, so the comparator input settles
    // for half a period before the strobe that ends it, and rests at OTA A once CAL falls.
    always_ff @(negedge lclk or negedge sync_second) begin
        if (!sync_second) begin
            cal  <= 1'b0;
            sel  <= 1'b0;
            done <= 1'b0;
        end else begin
            cal  <= (state == WAIT) || (state == SEARCH);
            sel  <= ((state == WAIT) || (state == SEARCH)) && !pp;
            done <= (state == READY);
        end
    end

endmodule
