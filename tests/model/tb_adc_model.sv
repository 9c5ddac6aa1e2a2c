// Known codes of the ADC model: a ramp of levels on the upper and lower range, noise off

`timescale 1ns / 1ps

module tb_adc_model;

    parameter int LATENCY = 1;

    logic clk = 1'b0;
    logic range_pin = 1'b1;
    real vin = 0.0;
    logic [9:0] code;
    int failures = 0;

    ds_adc_model #(.LATENCY(LATENCY)) adc (.CLK(clk), .RANGE(range_pin), .VIN(vin), .CODE(code));

    // One sample: VIN applied between edges, the code read after LATENCY more edges
    task automatic sample(input real volts, input int expected);
        vin = volts;
        #5;
        clk = 1'b1;
        #5;
        clk = 1'b0;
        vin = 1.0;
        for (int edge_count = 1; edge_count < LATENCY; edge_count++) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
        end
        if (LATENCY == 0) vin = volts;
        #1;
        if (code !== 10'(expected)) begin
            failures++;
            $display("FAIL L=%0d: %g V gave %0d, expected %0d", LATENCY, volts, code, expected);
        end
    endtask

    initial begin
        real lsb;
        int missing;
        #1;
        lsb = 0.5 / 1024;
        missing = 0;
        if (!$value$plusargs("missing=%d", missing)) missing = 0;

        // Code 700 missing: T_700 and T_701 both at 188.5 LSB
        if (missing == 700) begin
            sample(188.6 * lsb, 701);
            sample(188.4 * lsb, 699);
        end else begin
            // Transition k at (k - 512) LSB
            sample(-0.3, 0);
            sample(-511.5 * lsb, 0);
            sample(-510.9 * lsb, 1);
            sample(-0.1 * lsb, 511);
            sample(0.1 * lsb, 512);
            sample(510.9 * lsb, 1022);
            sample(0.3, 1023);
            sample(187.5 * lsb, 699);
            sample(188.5 * lsb, 700);

            // lower range: half the LSB
            range_pin = 1'b0;
            sample(0.1 * lsb / 2, 512);
            sample(-0.6 * lsb, 510);
            sample(300.4 * lsb / 2, 812);
        end

        $display("adc L=%0d: %0d failed", LATENCY, failures);
        $finish;
    end

endmodule
