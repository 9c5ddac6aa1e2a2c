// The controller, unchanged, searching through the stimulus model against the ADC model
// Each line of +measurements is 'k quick'; each line of +out gets 'k quick SUM CLIP'.

`timescale 1ns / 1ps

module tb_model;

    parameter int ADC_LATENCY = 1;
    localparam real PERIOD = 20000.0;
    localparam int MAX_CYCLES = 4000;

    logic clk = 1'b0;
    logic en;
    logic range_pin = 1'b1;
    logic quick = 1'b0;
    logic [9:0] k = 10'd1;
    logic [9:0] adc_code;
    logic [63:0] t;
    logic [63:0] e;
    logic [2:0] d;
    logic [17:0] sum;
    logic done, clip;
    real vout;

    ds_controller #(.ADC_LATENCY(ADC_LATENCY)) controller (
        .CLK(clk), .EN(en), .READY(1'b1), .RANGE(range_pin), .QUICK(quick), .K(k), .ADC_CODE(adc_code),
        .T(t), .E(e), .D(d), .SUM(sum), .DONE(done), .CLIP(clip)
    );
    ds_stimulus_model stimulus (.EN(en), .RANGE(range_pin), .T(t), .E(e), .D(d), .VOUT(vout));
    ds_adc_model #(.LATENCY(ADC_LATENCY)) adc (.CLK(clk), .RANGE(range_pin), .VIN(vout), .CODE(adc_code));

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        string list_path, out_path, line, first;
        int list_fd, out_fd, fields, k_value, quick_value, count, cycles;

        if (!$value$plusargs("measurements=%s", list_path)) $fatal(1, "tb_model: no +measurements=PATH");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "tb_model: no +out=PATH");
        if ($test$plusargs("lower")) range_pin = 1'b0;
        list_fd = $fopen(list_path, "r");
        if (list_fd == 0) $fatal(1, "tb_model: cannot open %s", list_path);
        out_fd = $fopen(out_path, "w");
        if (out_fd == 0) $fatal(1, "tb_model: cannot write %s", out_path);

        // EN from unknown to low resets the controller; the bias settles in its idle cycles
        en = 1'b0;
        #PERIOD;

        count = 0;
        while ($fgets(line, list_fd) != 0) begin
            first = "";
            if ($sscanf(line, "%s", first) <= 0 || first.len() == 0 || first.substr(0, 0) == "#") continue;
            fields = $sscanf(line, "%d %d", k_value, quick_value);
            if (fields != 2 || k_value < 1 || k_value > 1023 || quick_value < 0 || quick_value > 1)
                $fatal(1, "tb_model: %s: expected 'k quick', got '%s'", list_path, line);

            // A new K or QUICK restarts the search, so two equal entries in a row would not
            if (count > 0 && k_value == int'(k) && quick_value == int'(quick))
                $fatal(1, "tb_model: %s: entry %0d repeats the one before it", list_path, count + 1);
            #(PERIOD / 4);
            k = 10'(k_value);
            quick = quick_value[0];
            en = 1'b1;

            cycles = 0;
            do begin
                @(posedge clk);
                #1;
                cycles++;
            end while (done !== 1'b1 && cycles < MAX_CYCLES);
            if (done !== 1'b1) $fatal(1, "tb_model: no DONE for k = %0d within %0d cycles", k_value, MAX_CYCLES);
            $fdisplay(out_fd, "%0d %0d %0d %0d", k_value, quick_value, sum, clip);
            count++;
        end
        $fclose(list_fd);
        $fclose(out_fd);
        if (count == 0) $fatal(1, "tb_model: %s holds no measurements", list_path);
        $display("tb_model: %0d measurements", count);
        $finish;
    end

endmodule
