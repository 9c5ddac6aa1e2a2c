// Self-checking testbench of ds_controller against a behavioural ADC of the same latency

`timescale 1ns / 1ps

module tb_ds_controller;

    parameter int ADC_LATENCY = 1;
    localparam real PERIOD = 20000.0;

    logic clk = 1'b0;
    logic clock_running = 1'b1;
    logic en = 1'b1;
    logic ready = 1'b0;
    logic range_pin = 1'b1;
    logic quick = 1'b1;
    logic [9:0] k = 10'd512;
    logic [9:0] adc_code;
    logic [63:0] t;
    logic [63:0] e;
    logic [2:0] d;
    logic [17:0] sum;
    logic done, clip;

    // fine code 16 in the static order: elements 15 to 30
    localparam logic [63:0] PARKED_ELEMENTS = 64'h0000_0000_7fff_8000;

    int failures = 0;
    int checks = 0;

    ds_controller #(.ADC_LATENCY(ADC_LATENCY)) dut (
        .CLK(clk), .EN(en), .READY(ready), .RANGE(range_pin), .QUICK(quick), .K(k), .ADC_CODE(adc_code),
        .T(t), .E(e), .D(d), .SUM(sum), .DONE(done), .CLIP(clip)
    );

    always begin
        #(PERIOD / 2);
        if (clock_running) clk = ~clk;
    end

    // Behavioural ADC
    // The stimulus in units is popcount(T) + D + popcount(E)/32, centred at 36.5; one unit is 22.4
    // ADC LSB on either range. The small offset keeps transitions off the fine grid.
    function automatic int adc_of_units(input real units);
        real position;
        int code;
        position = (units - 36.5) * 22.4 + 512.0 + 0.137;
        code = $rtoi($floor(position));
        if (code < 0) code = 0;
        if (code > 1023) code = 1023;
        return code;
    endfunction

    function automatic real units_of(input logic [63:0] therm, input logic [63:0] elements, input logic [2:0] dither);
        return $itor($countones(therm)) + $itor(dither) + $itor($countones(elements)) / 32.0;
    endfunction

    int code_now;
    int pipeline [0:3];
    assign code_now = adc_of_units(units_of(t, e, d));

    always @(posedge clk) begin
        pipeline[0] <= code_now;
        for (int stage = 1; stage < 4; stage++) pipeline[stage] <= pipeline[stage - 1];
    end

    assign adc_code = (ADC_LATENCY == 0) ? 10'(code_now) : 10'(pipeline[(ADC_LATENCY == 0) ? 0 : ADC_LATENCY - 1]);

    // Expected result: the largest code whose stimulus stays below T_k, pair by pair,
    // returned as 64 d_M + d_L so that both halves can be taken apart again
    function automatic int expected_search(input int k_value, input int dither);
        int msb, fine;
        msb = 0;
        for (int code = 1; code < 64; code++)
            if (adc_of_units($itor(code) + $itor(dither) + 0.5) < k_value) msb = code;
        fine = 0;
        for (int code = 1; code < 64; code++)
            if (adc_of_units($itor(msb) + $itor(dither) + $itor(code) / 32.0) < k_value) fine = code;
        return 64 * msb + fine;
    endfunction

    function automatic int expected_sum(input int k_value, input logic quick_mode);
        int total, found;
        total = 0;
        for (int dither = 0; dither < (quick_mode ? 1 : 8); dither++) begin
            found = expected_search(k_value, dither);
            total += (quick_mode ? 4 : 8) * (32 * (found / 64) + found % 64);
        end
        return total;
    endfunction

    function automatic logic expected_clip(input int k_value, input logic quick_mode);
        int msb, fine;
        logic clipped;
        clipped = (k_value == 0);
        for (int dither = 0; dither < (quick_mode ? 1 : 8); dither++) begin
            msb = expected_search(k_value, dither) / 64;
            fine = expected_search(k_value, dither) % 64;
            if (msb == 0 || msb == 63 || fine == 0 || fine == 63) clipped = 1'b1;
        end
        return clipped;
    endfunction

    task automatic check(input logic condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL L=%0d t=%0t: %s", ADC_LATENCY, $time, what);
        end
    endtask

    task automatic wait_done(input int max_cycles, output logic finished);
        finished = 1'b0;
        for (int cycle = 0; cycle < max_cycles && !finished; cycle++) begin
            @(posedge clk);
            #1;
            finished = done;
        end
    endtask

    task automatic measure(input int k_value, input logic quick_mode, input string label);
        logic finished;
        int want;
        k = 10'(k_value);
        quick = quick_mode;
        wait_done(quick_mode ? 300 : 4000, finished);
        want = expected_sum(k_value, quick_mode);
        check(finished, $sformatf("%s: DONE never rose", label));
        check(sum == 18'(want), $sformatf("%s: SUM %0d, expected %0d", label, sum, want));
        check(clip == expected_clip(k_value, quick_mode), $sformatf("%s: CLIP %b", label, clip));
        check(t == {32'h0, 32'hffff_ffff} && e == PARKED_ELEMENTS && d == 3'd4,
              $sformatf("%s: arrays not parked at mid-scale after DONE", label));
    endtask

    // Edges from the release to the first trial: two synchroniser edges, then four idle cycles
    task automatic check_idle_start(input string label);
        int edges;
        edges = 0;
        while (d == 3'd4 && edges < 20) begin
            @(posedge clk);
            #1;
            edges++;
        end
        check(edges == 6, $sformatf("%s: first trial on edge %0d after the release, expected 6", label, edges));
    endtask

    // One captured pin changed 1 ns after an edge while DONE is high: DONE must drop at once
    task automatic change_after_edge(input string pin, input logic [9:0] value);
        @(posedge clk);
        #1;
        if (pin == "K") k = value;
        else if (pin == "RANGE") range_pin = value[0];
        else quick = value[0];
        #1;
        check(!done, $sformatf("%s changed 1 ns after an edge: DONE still high", pin));
        @(posedge clk);
        check(!done, $sformatf("%s changed: DONE high at the next edge", pin));
    endtask

    task automatic reenable_after_stop(input string label);
        logic finished;
        @(posedge clk);
        #1;
        // Stop the clock low, drop EN, raise it again, restart the clock
        @(negedge clk);
        clock_running = 1'b0;
        #(3 * PERIOD);
        en = 1'b0;
        #1;
        check(!done && sum == 0, $sformatf("%s: DONE or SUM not cleared by EN low with CLK stopped", label));
        #(5 * PERIOD);
        en = 1'b1;
        #(2 * PERIOD);
        clock_running = 1'b1;
        check_idle_start(label);
        wait_done(200, finished);
        check(finished && sum == 18'(expected_sum(k, quick)), $sformatf("%s: wrong result after restart", label));
    endtask

    initial begin
        logic finished;

        // Power-up with EN high from time zero: READY alone holds the reset, and the first edge
        // clears what the flip-flops came up with
        #(PERIOD * 1.75);
        check(t == {32'h0, 32'hffff_ffff} && e == PARKED_ELEMENTS && d == 3'd4 && sum == 0 && done === 1'b0
              && clip === 1'b0, "power-up with READY low: outputs not parked and cleared after an edge");
        #(PERIOD * 2.5);
        check(t == {32'h0, 32'hffff_ffff} && e == PARKED_ELEMENTS && d == 3'd4, "READY low: a trial was applied");
        ready = 1'b1;
        check_idle_start("power-up");

        // Quick and full measurements at both ends and mid-scale
        measure(1, 1'b1, "quick k=1");
        measure(512, 1'b1, "quick k=512");
        measure(1023, 1'b1, "quick k=1023");
        measure(300, 1'b1, "quick k=300");
        measure(777, 1'b1, "quick k=777");
        measure(0, 1'b1, "quick k=0");
        measure(512, 1'b0, "full k=512");
        measure(1, 1'b0, "full k=1");
        range_pin = 1'b0;
        measure(1023, 1'b0, "full k=1023 lower range");
        range_pin = 1'b1;

        // A change 1 ns after an edge drops DONE before the next edge
        measure(512, 1'b1, "before K change");
        change_after_edge("K", 10'd513);
        measure(513, 1'b1, "after K change");
        change_after_edge("RANGE", 10'd0);
        measure(513, 1'b1, "after RANGE change");
        change_after_edge("QUICK", 10'd0);
        measure(513, 1'b0, "after QUICK change");
        range_pin = 1'b1;
        quick = 1'b1;
        wait_done(200, finished);

        // K written just before an edge still restarts the measurement
        @(posedge clk);
        #(PERIOD - 0.001);
        k = 10'd200;
        #0.002;
        check(!done, "K changed just before an edge: DONE still high");
        measure(200, 1'b1, "after K change at an edge");

        // EN low for 15 us between two edges, in the middle of a measurement
        k = 10'd600;
        repeat (30) @(posedge clk);
        #(PERIOD * 0.1);
        en = 1'b0;
        #1;
        check(!done && sum == 0 && !clip, "EN low between edges: DONE, SUM or CLIP not cleared at once");
        check(t == {32'h0, 32'hffff_ffff} && e == PARKED_ELEMENTS && d == 3'd4, "EN low: arrays not parked");
        #(15000.0);
        check(!done && sum == 0, "EN low: DONE or SUM not held at zero");
        en = 1'b1;
        check_idle_start("after 15 us EN low");
        wait_done(200, finished);
        check(finished && sum == 18'(expected_sum(600, 1'b1)), "after 15 us EN low: wrong result");

        // READY low for 15 us between two edges with EN high
        k = 10'd601;
        repeat (25) @(posedge clk);
        #(PERIOD * 0.3);
        ready = 1'b0;
        #1;
        check(!done && sum == 0 && !clip, "READY low between edges: DONE, SUM or CLIP not cleared at once");
        check(t == {32'h0, 32'hffff_ffff} && e == PARKED_ELEMENTS && d == 3'd4, "READY low: arrays not parked");
        #(15000.0);
        check(!done && sum == 0, "READY low: DONE or SUM not held at zero");
        ready = 1'b1;
        check_idle_start("after 15 us READY low");
        wait_done(200, finished);
        check(finished && sum == 18'(expected_sum(601, 1'b1)), "after 15 us READY low: wrong result");

        // CLK stopped across an EN low
        k = 10'd900;
        repeat (40) @(posedge clk);
        reenable_after_stop("CLK stopped across EN low");

        $display("controller L=%0d: %0d checks, %0d failed", ADC_LATENCY, checks, failures);
        if (failures != 0) $fatal(1, "controller test failed");
        $finish;
    end

    initial begin
        #(PERIOD * 60000);
        $display("FAIL L=%0d: time-out", ADC_LATENCY);
        $display("controller L=%0d: %0d checks, %0d failed", ADC_LATENCY, checks, failures + 1);
        $fatal(1, "controller test timed out");
    end

endmodule
