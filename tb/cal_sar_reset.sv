// cal_sar reset test

`timescale 1ns / 1ps

module cal_sar_reset;

    logic lclk = 1'b0;
    logic clock_on = 1'b0;
    logic en, biasok;
    logic pp = 1'b0;
    logic comp = 1'b0;
    logic [5:0] trima, trimb;
    logic cal, sel, done;

    int unknown_outputs = 0;
    int unused_state_failures = 0;

    cal_sar dut (
        .lclk(lclk), .en(en), .biasok(biasok), .pp(pp), .comp(comp),
        .trima(trima), .trimb(trimb), .cal(cal), .sel(sel), .done(done)
    );

    // Gated clock, PP and a comparator that toggles every strobe
    always #2.5 if (clock_on) lclk = ~lclk; else lclk = 1'b0;
    always @(posedge lclk) begin
        pp <= #0.1 ~pp;
        comp <= #1 ~comp;
    end

    task automatic look(input string where);
        if ($isunknown({trima, trimb, cal, sel, done})) begin
            unknown_outputs++;
            $display("%0t ns, %s: unknown output trima=%b trimb=%b cal=%b sel=%b done=%b",
                     $time, where, trima, trimb, cal, sel, done);
        end
    endtask

    task automatic look_reset(input string where);
        look(where);
        if (trima !== 6'd32 || trimb !== 6'd32 || cal !== 1'b0 || sel !== 1'b0 || done !== 1'b0) begin
            unknown_outputs++;
            $display("%0t ns, %s: outputs not at their reset values", $time, where);
        end
    endtask

    initial begin
        // Assert the reset with the clock stopped, as in power-down
        #1 en = 1'b0;
        biasok = 1'b0;
        #1 look_reset("power-down, clock stopped");

        // Run the clock with EN still low
        clock_on = 1'b1;
        repeat (8) begin
            @(negedge lclk) look_reset("power-down, clock running");
        end

        // Release at 21 points across one period, edges included
        for (int step = 0; step <= 20; step++) begin
            en = 1'b0;
            biasok = 1'b0;
            #0.1 look_reset("EN low");
            @(posedge lclk);
            #(step * 0.25);
            en = 1'b1;
            biasok = 1'b1;
            repeat (120) begin
                @(posedge lclk) #0.01 look("after release, rising edge");
                @(negedge lclk) #0.01 look("after release, falling edge");
            end
            if (done !== 1'b1) begin
                unknown_outputs++;
                $display("release at %0.2f ns into the period: DONE never rose", step * 0.25);
            end
        end

        // Drop BIASOK alone
        biasok = 1'b0;
        #0.1 look_reset("BIASOK low");
        biasok = 1'b1;

        // Start from each unused state mid-search
        for (int code = 5; code < 8; code++) begin
            repeat (60) @(posedge lclk);
            #1;
            force dut.state = code;
            #0.5;
            release dut.state;
            repeat (130) @(posedge lclk);
            if (done !== 1'b1) begin
                unused_state_failures++;
                $display("state %0d: the search did not restart and finish", code);
            end
            en = 1'b0;
            #1 en = 1'b1;
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("unused_state_failures = %0d", unused_state_failures);
        $finish;
    end

endmodule
