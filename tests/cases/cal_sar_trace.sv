// Calibration search trace

`timescale 1ns / 1ps

module cal_sar_trace;

    localparam int LSB_UV = 3125;
    localparam real PERIOD_NS = 5.0;
    localparam int CYCLE_LIMIT = 150;

    logic clk = 1'b0;
    logic en = 1'b0, biasok = 1'b0, pp = 1'b0, comp = 1'b0;
    logic lclk;
    logic [5:0] trima, trimb;
    logic cal, sel, done;

    cal_sar dut (
        .lclk(lclk), .en(en), .biasok(biasok), .pp(pp), .comp(comp),
        .trima(trima), .trimb(trimb), .cal(cal), .sel(sel), .done(done)
    );

    // Clock and phase, as the phase generator drives them
    always #2.5 clk = ~clk;
    assign lclk = clk & en;
    always @(posedge clk) pp <= #0.1 ~pp;

    // Comparator rule
    // Count in half microvolts to keep code 32 at +1/2 LSB, as the trim arrays place it.
    function automatic logic above(input int offset_uv, input logic [5:0] code);
        return 2 * offset_uv + (2 * int'(code) - 63) * LSB_UV > 0;
    endfunction

    int offset_a, offset_b, first_pp, disturb;
    int cycle, honest_strobes;
    realtime release_at, done_at;
    logic [5:0] period_a, period_b;
    logic period_sel, period_pp, amplified_b, result;

    always @(posedge done) done_at = $realtime;

    initial begin
        if (!$value$plusargs("offset_a=%d", offset_a) || !$value$plusargs("offset_b=%d", offset_b)
            || !$value$plusargs("first_pp=%d", first_pp))
            $fatal(1, "give +offset_a, +offset_b (uV) and +first_pp");
        if (!$value$plusargs("disturb=%d", disturb)) disturb = 0;

        // Raise EN in a low phase, so LCLK starts without a runt pulse
        repeat (3) @(negedge clk);
        #0.5 en = 1'b1;
        repeat (3) @(posedge clk);

        // Raise BIASOK after an edge with PP at the level wanted for the release period
        // The synchronizer releases two edges later, when PP is back at that level.
        #1;
        while (pp !== first_pp[0]) begin
            @(posedge clk);
            #1;
        end
        biasok = 1'b1;
        @(posedge dut.sync_second);
        release_at = $realtime;
        #1;
        $display("release pp %0d", pp);

        // Print the codes in effect for each period, and strobe at the edge that ends it
        // With disturb set, every third strobe that the mux takes from the OTA that amplified is
        // forced, alternately high and low, to exercise the majority decisions.
        honest_strobes = 0;
        for (cycle = 0; done !== 1'b1; cycle++) begin
            if (cycle == CYCLE_LIMIT) $fatal(1, "DONE did not rise in %0d cycles", CYCLE_LIMIT);
            period_a = trima;
            period_b = trimb;
            period_sel = sel;
            period_pp = pp;
            $display("cycle %0d %0d %0d", cycle, period_a, period_b);

            @(posedge clk);
            amplified_b = !period_pp;
            result = amplified_b ? above(offset_b, period_b) : above(offset_a, period_a);
            if (period_sel == amplified_b) begin
                if (disturb != 0 && honest_strobes % 3 == 1) result = (honest_strobes / 3) % 2 == 0;
                honest_strobes++;
            end
            comp <= #1.9 result;
            #1;
        end

        $display("done %0.2f", (done_at - release_at) / PERIOD_NS);
        $display("codes %0d %0d", trima, trimb);
        $finish;
    end

endmodule
