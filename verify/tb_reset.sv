// Reset test of ds_controller: unknown output bits from power-up with every input unknown

`timescale 1ns / 1ps

module tb_reset;

    localparam real PERIOD = 20000.0;
    localparam int LOW_CYCLES = 8;
    localparam int RUN_CYCLES = 40;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic range_pin = 1'bx;
    logic quick = 1'bx;
    logic [9:0] k = 'x;
    logic [9:0] adc_code = 'x;
    logic adc_known = 1'b0;
    logic [63:0] t;
    logic [5:0] f;
    logic [2:0] d;
    logic [17:0] sum;
    logic done, clip;

    ds_controller dut (
        .CLK(clk), .EN(en), .RANGE(range_pin), .QUICK(quick), .K(k), .ADC_CODE(adc_code),
        .T(t), .F(f), .D(d), .SUM(sum), .DONE(done), .CLIP(clip)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Stand-in ADC once EN is up: a code that rises with the stimulus, so the search moves
    always @(posedge clk)
        if (adc_known) adc_code <= 10'($countones(t) * 16 + int'(d) * 16 + int'(f) / 2);

    // Unknown bits
    // Every output bit is looked at on every falling edge while sampling is on, and counts once
    // however often it is seen as x or z.
    localparam int OUTPUT_BITS = 64 + 6 + 3 + 18 + 1 + 1;
    logic [OUTPUT_BITS-1:0] seen_unknown = '0;
    logic sampling = 1'b0;
    int samples = 0;

    function automatic logic bit_unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    always @(negedge clk) begin
        logic [OUTPUT_BITS-1:0] now;
        if (sampling) begin
            now = '0;
            for (int b = 0; b < 64; b++) now[b] = bit_unknown(t[b]);
            for (int b = 0; b < 6; b++) now[64 + b] = bit_unknown(f[b]);
            for (int b = 0; b < 3; b++) now[70 + b] = bit_unknown(d[b]);
            for (int b = 0; b < 18; b++) now[73 + b] = bit_unknown(sum[b]);
            now[91] = bit_unknown(done);
            now[92] = bit_unknown(clip);
            if (now & ~seen_unknown)
                $display("reset: unknown at %0.1f us: T=%b F=%b D=%b SUM=%b DONE=%b CLIP=%b",
                         $realtime / 1000.0, t, f, d, sum, done, clip);
            seen_unknown = seen_unknown | now;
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

    // EN rises a quarter period after a rising edge, with the inputs known from then on
    task automatic enable_with_inputs(input logic [9:0] k_value, input logic range_value, input logic quick_value);
        @(posedge clk);
        #(PERIOD / 4);
        k = k_value;
        range_pin = range_value;
        quick = quick_value;
        adc_code = 10'd0;
        adc_known = 1'b1;
        en = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk);
    endtask

    initial begin
        // Power-up: EN low from time zero, every other input unknown. Sampling starts at the first
        // falling edge, after one rising edge has seen EN low, because an EN that is low from
        // time zero gives the asynchronous reset no falling edge to act on.
        @(posedge clk);
        sampling = 1'b1;
        repeat (LOW_CYCLES) @(posedge clk);
        enable_with_inputs(10'd512, 1'b1, 1'b1);

        // EN dropped between edges in the middle of a search, inputs unknown again while it is low
        #(PERIOD * 0.3);
        en = 1'b0;
        inputs_unknown();
        repeat (LOW_CYCLES) @(posedge clk);
        enable_with_inputs(10'd300, 1'b0, 1'b0);

        @(negedge clk);
        #1;
        $display("reset: %0d samples, %0d unknown output bits", samples, $countones(seen_unknown));
        $finish;
    end

endmodule
