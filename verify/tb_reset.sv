// Reset test of ds_controller: unknown output bits from power-up with every input unknown, with EN
// as the reset and with EN tied high and READY as the only reset

`timescale 1ns / 1ps

module tb_reset;

    localparam real PERIOD = 20000.0;
    localparam int LOW_CYCLES = 8;
    localparam int RUN_CYCLES = 40;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic ready = 1'b0;
    logic range_pin = 1'bx;
    logic quick = 1'bx;
    logic [9:0] k = 'x;
    logic [9:0] adc_code = 'x;
    logic adc_known = 1'b0;
    logic [63:0] t;
    logic [63:0] e;
    logic [2:0] d;
    logic [17:0] sum;
    logic done, clip;

    // Second controller with EN high from time zero, released by READY alone
    logic tied_ready = 1'b0;
    logic tied_range = 1'bx;
    logic tied_quick = 1'bx;
    logic [9:0] tied_k = 'x;
    logic [9:0] tied_adc_code = 'x;
    logic tied_adc_known = 1'b0;
    logic [63:0] tied_t;
    logic [63:0] tied_e;
    logic [2:0] tied_d;
    logic [17:0] tied_sum;
    logic tied_done, tied_clip;

    ds_controller dut (
        .CLK(clk), .EN(en), .READY(ready), .RANGE(range_pin), .QUICK(quick), .K(k), .ADC_CODE(adc_code),
        .T(t), .E(e), .D(d), .SUM(sum), .DONE(done), .CLIP(clip)
    );

    ds_controller tied (
        .CLK(clk), .EN(1'b1), .READY(tied_ready), .RANGE(tied_range), .QUICK(tied_quick), .K(tied_k),
        .ADC_CODE(tied_adc_code), .T(tied_t), .E(tied_e), .D(tied_d), .SUM(tied_sum), .DONE(tied_done),
        .CLIP(tied_clip)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Stand-in ADCs once released: a code that rises with the stimulus, so the search moves
    // The fine code is the count of fine elements in SUMP, whatever the configuration.
    function automatic logic [9:0] standin_code(input logic [63:0] therm, input logic [63:0] elements,
                                                input logic [2:0] dither);
        return 10'($countones(therm) * 16 + int'(dither) * 16 + $countones(elements) / 2);
    endfunction

    always @(posedge clk) begin
        if (adc_known) adc_code <= standin_code(t, e, d);
        if (tied_adc_known) tied_adc_code <= standin_code(tied_t, tied_e, tied_d);
    end

    // Unknown bits
    // Every output bit of both controllers is looked at on every falling edge while sampling is
    // on, and counts once however often it is seen as x or z.
    localparam int OUTPUT_BITS = 64 + 64 + 3 + 18 + 1 + 1;
    logic [OUTPUT_BITS-1:0] seen_unknown = '0;
    logic [OUTPUT_BITS-1:0] tied_seen_unknown = '0;
    logic sampling = 1'b0;
    int samples = 0;

    function automatic logic bit_unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    function automatic logic [OUTPUT_BITS-1:0] unknown_bits(input logic [63:0] therm, input logic [63:0] elements,
                                                            input logic [2:0] dither, input logic [17:0] total,
                                                            input logic finished, input logic clipped);
        logic [OUTPUT_BITS-1:0] now;
        now = '0;
        for (int b = 0; b < 64; b++) now[b] = bit_unknown(therm[b]);
        for (int b = 0; b < 64; b++) now[64 + b] = bit_unknown(elements[b]);
        for (int b = 0; b < 3; b++) now[128 + b] = bit_unknown(dither[b]);
        for (int b = 0; b < 18; b++) now[131 + b] = bit_unknown(total[b]);
        now[149] = bit_unknown(finished);
        now[150] = bit_unknown(clipped);
        return now;
    endfunction

    always @(negedge clk) begin
        logic [OUTPUT_BITS-1:0] now, tied_now;
        if (sampling) begin
            now = unknown_bits(t, e, d, sum, done, clip);
            tied_now = unknown_bits(tied_t, tied_e, tied_d, tied_sum, tied_done, tied_clip);
            if (now & ~seen_unknown)
                $display("reset: unknown at %0.1f us: T=%b E=%b D=%b SUM=%b DONE=%b CLIP=%b",
                         $realtime / 1000.0, t, e, d, sum, done, clip);
            if (tied_now & ~tied_seen_unknown)
                $display("reset: EN tied high, unknown at %0.1f us: T=%b E=%b D=%b SUM=%b DONE=%b CLIP=%b",
                         $realtime / 1000.0, tied_t, tied_e, tied_d, tied_sum, tied_done, tied_clip);
            seen_unknown = seen_unknown | now;
            tied_seen_unknown = tied_seen_unknown | tied_now;
            samples++;
        end
    end

    task automatic inputs_unknown();
        adc_known = 1'b0;
        k = 'x;
        range_pin = 1'bx;
        quick = 1'bx;
        adc_code = 'x;
    endtask

    // EN rises a quarter period after a rising edge, with the inputs known from then on, and
    // READY two edges later
    task automatic enable_with_inputs(input logic [9:0] k_value, input logic range_value, input logic quick_value);
        @(posedge clk);
        #(PERIOD / 4);
        k = k_value;
        range_pin = range_value;
        quick = quick_value;
        adc_code = 10'd0;
        adc_known = 1'b1;
        en = 1'b1;
        repeat (2) @(posedge clk);
        #(PERIOD * 0.4);
        ready = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk);
    endtask

    // EN tied high: READY rises a third of a period after an edge, with the inputs known from then on
    task automatic release_tied(input logic [9:0] k_value, input logic range_value, input logic quick_value);
        @(posedge clk);
        #(PERIOD / 3);
        tied_k = k_value;
        tied_range = range_value;
        tied_quick = quick_value;
        tied_adc_code = 10'd0;
        tied_adc_known = 1'b1;
        tied_ready = 1'b1;
    endtask

    task automatic tied_inputs_unknown();
        tied_adc_known = 1'b0;
        tied_k = 'x;
        tied_range = 1'bx;
        tied_quick = 1'bx;
        tied_adc_code = 'x;
    endtask

    // The controller with EN tied high goes through its own power-up, a READY drop mid-search
    // and a second release, alongside the sequence of the first
    initial begin
        @(posedge clk);
        repeat (LOW_CYCLES + 3) @(posedge clk);
        release_tied(10'd700, 1'b1, 1'b1);
        repeat (RUN_CYCLES) @(posedge clk);
        #(PERIOD * 0.2);
        tied_ready = 1'b0;
        tied_inputs_unknown();
        repeat (LOW_CYCLES) @(posedge clk);
        release_tied(10'd100, 1'b0, 1'b0);
    end

    initial begin
        // Power-up: EN and READY low from time zero, every other input unknown. Sampling starts at
        // the first falling edge, after one rising edge has seen the reset, because a reset that
        // is asserted from time zero gives the asynchronous clear no falling edge to act on.
        @(posedge clk);
        sampling = 1'b1;
        repeat (LOW_CYCLES) @(posedge clk);
        enable_with_inputs(10'd512, 1'b1, 1'b1);

        // EN dropped between edges in the middle of a search, inputs unknown again while it is low
        #(PERIOD * 0.3);
        en = 1'b0;
        #5 ready = 1'b0;
        inputs_unknown();
        repeat (LOW_CYCLES) @(posedge clk);
        enable_with_inputs(10'd300, 1'b0, 1'b0);

        @(negedge clk);
        #1;
        $display("reset: %0d samples, %0d unknown output bits", samples,
                 $countones(seen_unknown) + $countones(tied_seen_unknown));
        $finish;
    end

endmodule
