// cal_sar self-checking testbench

`timescale 1ns / 1ps

module cal_sar_tb;

    localparam int PERIOD_PS = 5000;
    localparam int LSB_UV = 3125;
    localparam int WAKE_LIMIT_CYCLES = 2 + 12 + 1 + 20 + 3 + 20 + 6;

    logic lclk;
    logic en, biasok, pp, comp;
    logic [5:0] trima, trimb;
    logic cal, sel, done;

    int failures = 0;
    logic watching = 1'b0;

    cal_sar dut (
        .lclk(lclk), .en(en), .biasok(biasok), .pp(pp), .comp(comp),
        .trima(trima), .trimb(trimb), .cal(cal), .sel(sel), .done(done)
    );

    // Clock and ping-pong phase
    // LCLK is the clock gated with EN, as the phase generator drives it. PP follows the
    // rising edge by 100 ps, as PPL does.
    logic clk = 1'b0;
    always #2.5 clk = ~clk;
    assign lclk = clk & en;

    initial pp = 1'b0;
    always @(posedge clk) pp <= #0.1 ~pp;

    // OTA and comparator model
    int offset_a, offset_b;
    logic [5:0] code_a [0:2];
    logic [5:0] code_b [0:2];
    logic       phase  [0:2];
    logic       selected [0:2];
    logic [5:0] last_checked_a, last_checked_b;
    logic [31:0] noise_state = 32'h1234_5678;

    function automatic int ota_output(input int offset, input logic [5:0] code);
        return offset + (int'(code) - 32) * LSB_UV;
    endfunction

    function automatic logic [5:0] expected_code(input int offset);
        logic [5:0] code = 6'd0;
        for (int b = 5; b >= 0; b--) begin
            code[b] = 1'b1;
            if (ota_output(offset, code) > 0) code[b] = 1'b0;
        end
        return code;
    endfunction

    function automatic int lowest_set_bit(input logic [5:0] code);
        for (int b = 0; b < 6; b++) if (code[b]) return b;
        return 6;
    endfunction

    function automatic logic random_bit();
        noise_state = {noise_state[30:0], noise_state[31] ^ noise_state[21] ^ noise_state[1] ^ noise_state[0]};
        return noise_state[0];
    endfunction

    // Record the codes and the selection of each period just after its rising edge
    always @(posedge clk) begin
        #0.5;
        code_a[0] = code_a[1]; code_a[1] = code_a[2]; code_a[2] = trima;
        code_b[0] = code_b[1]; code_b[1] = code_b[2]; code_b[2] = trimb;
        phase[0]  = phase[1];  phase[1]  = phase[2];  phase[2]  = pp;
        selected[0] = selected[1]; selected[1] = selected[2]; selected[2] = sel;
    end

    // Check that a code moves only while LCLK is low in its own OTA's reset period
    // OTA A resets in periods with PP low, OTA B in periods with PP high.
    always @(trima) begin
        if (watching && en && biasok && (lclk !== 1'b0 || pp !== 1'b0)) begin
            failures++;
            $display("%0t ns: TRIMA changed outside the low phase of OTA A's reset period", $time);
        end
    end
    always @(trimb) begin
        if (watching && en && biasok && (lclk !== 1'b0 || pp !== 1'b1)) begin
            failures++;
            $display("%0t ns: TRIMB changed outside the low phase of OTA B's reset period", $time);
        end
    end

    // Strobe on the rising edge while CAL is high, result 1.9 ns later
    // A strobe is honest only if the mux held the OTA that just amplified and that OTA's code
    // was steady through its amplify period. Any other strobe returns noise. The result comes
    // late in the half period, as the comparator's slowest decision does.
    always @(posedge clk) begin
        if (cal) begin
            logic amplified_b, honest, result;
            logic [5:0] code;
            int offset;
            amplified_b = ~pp;
            code   = amplified_b ? trimb : trima;
            offset = amplified_b ? offset_b : offset_a;
            honest = (selected[2] === amplified_b)
                   && (phase[2] === ~amplified_b)
                   && ((amplified_b ? code_b[2] : code_a[2]) === code);
            if (honest) begin
                result = (ota_output(offset, code) > 0);

                // Flip the first honest strobe of every majority decision
                if (lowest_set_bit(code) <= 1) begin
                    if (!amplified_b && last_checked_a !== code) begin
                        result = ~result;
                        last_checked_a = code;
                    end
                    if (amplified_b && last_checked_b !== code) begin
                        result = ~result;
                        last_checked_b = code;
                    end
                end
            end else begin
                result = random_bit();
            end
            comp <= #1.9 result;
        end
    end

    // Watch CAL, SEL and DONE
    realtime power_good_at, cal_rise_at, cal_fall_at, done_at;

    always @(posedge cal) if (watching) cal_rise_at = $realtime;
    always @(negedge cal) if (watching) cal_fall_at = $realtime;
    always @(posedge done) if (watching) done_at = $realtime;

    always @(negedge clk) begin
        if (watching && cal && !sel && trimb !== 6'd32) begin
            failures++;
            $display("%0t ns: TRIMB moved during OTA A's search", $time);
        end
        if (watching && sel && cal && done) begin
            failures++;
            $display("%0t ns: DONE high during calibration", $time);
        end
    end

    // Run one wake and check its outcome
    task automatic check(input string label, input bit expect_done);
        real wake_cycles, refill_cycles, cal_delay_cycles;
        if (!expect_done) return;
        if (done !== 1'b1) begin
            failures++;
            $display("%s: DONE never rose", label);
            return;
        end
        cal_delay_cycles = (cal_rise_at - power_good_at) * 1000.0 / PERIOD_PS;
        refill_cycles = (done_at - cal_fall_at) * 1000.0 / PERIOD_PS;
        wake_cycles = (done_at - power_good_at) * 1000.0 / PERIOD_PS;
        $display("%s: CAL after %0.1f cycles, DONE after %0.1f cycles, TRIMA %0d (expected %0d), TRIMB %0d (expected %0d)",
                 label, cal_delay_cycles, wake_cycles, trima, expected_code(offset_a), trimb, expected_code(offset_b));
        if (cal_delay_cycles > 3.0) begin
            failures++;
            $display("%s: CAL rose late", label);
        end
        if (refill_cycles < 5.99 || refill_cycles > 6.01) begin
            failures++;
            $display("%s: DONE rose %0.2f cycles after CAL fell, not 6", label, refill_cycles);
        end
        if (wake_cycles > WAKE_LIMIT_CYCLES) begin
            failures++;
            $display("%s: wake took %0.1f cycles", label, wake_cycles);
        end
        if (trima !== expected_code(offset_a) || trimb !== expected_code(offset_b)) begin
            failures++;
            $display("%s: final codes differ from the search on an ideal comparator", label);
        end
        if (sel !== 1'b1 || cal !== 1'b0) begin
            failures++;
            $display("%s: SEL or CAL wrong after the search", label);
        end
    endtask

    task automatic wake(input string label, input int a_uv, input int b_uv, input int phase_shift_ps,
                        input int abort_cycles);
        offset_a = a_uv;
        offset_b = b_uv;
        last_checked_a = 6'bx;
        last_checked_b = 6'bx;

        // Power down, then release EN at a chosen offset from the clock
        en = 1'b0;
        biasok = 1'b0;
        watching = 1'b0;
        repeat (4) @(posedge clk);

        // Start the release period with PP low below 5 ns of shift and high above, so each
        // pair of cases releases in both phases whatever the length of the case before
        @(posedge clk);
        while (pp !== (phase_shift_ps < 5000)) @(posedge clk);
        #((phase_shift_ps % 5000) / 1000.0);
        en = 1'b1;
        #37.3;
        biasok = 1'b1;
        power_good_at = $realtime;
        $display("%s: released with PP %b", label, pp);
        watching = 1'b1;

        // Pull EN low mid-search to check the asynchronous reset
        if (abort_cycles > 0) begin
            repeat (abort_cycles) @(posedge clk);
            #1.3;
            en = 1'b0;
            #0.2;
            if (trima !== 6'd32 || trimb !== 6'd32 || cal !== 1'b0 || sel !== 1'b0 || done !== 1'b0) begin
                failures++;
                $display("%s: outputs not reset at once by EN low", label);
            end
            repeat (3) @(posedge clk);
            #0.7;
            en = 1'b1;
            power_good_at = $realtime;
        end

        repeat (WAKE_LIMIT_CYCLES + 10) @(posedge clk);
        check(label, 1'b1);
    endtask

    initial begin
        comp = 1'b0;
        #1;
        wake("case 1, first phase",  12000, -23000,    0, 0);
        wake("case 1, second phase", 12000, -23000, 5000, 0);
        wake("case 2, first phase", -47300,   3100,  700, 0);
        wake("case 2, second phase",-47300,   3100, 5700, 0);
        wake("case 3, first phase",  96000, -98000, 1300, 0);
        wake("case 3, second phase", 96000, -98000, 6300, 0);
        wake("case 4, first phase",   1000,  -1000, 2500, 0);
        wake("case 4, second phase",  1000,  -1000, 7500, 0);
        wake("reset during search",  -8000,  31000, 1900, 60);
        wake("reset during wait",    20000, -20000, 4100, 17);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
