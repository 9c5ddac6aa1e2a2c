// Stimulus model noise in time: the code alternates between fine 16 and 17 every +step_us, and
// each line of +out gets the time in s, the fine code and V_diff

`timescale 1ns / 1ps

module tb_drift;

    logic en = 1'b0;
    logic range_pin = 1'b1;
    logic [63:0] t = 64'h0000_0000_ffff_ffff;
    // fine code 16 in the static order (elements 15 to 30); element 0 adds fine bit 0
    logic [63:0] e = 64'h0000_0000_7fff_8000;
    logic [2:0] d = 3'd4;
    real vout;

    ds_stimulus_model stimulus (.EN(en), .RANGE(range_pin), .T(t), .E(e), .D(d), .VOUT(vout));

    initial begin
        string out_path;
        int out_fd, samples;
        real step_us;

        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "tb_drift: no +out=PATH");
        if (!$value$plusargs("samples=%d", samples) || samples < 1) $fatal(1, "tb_drift: no +samples=N");
        if (!$value$plusargs("step_us=%g", step_us) || step_us <= 0.0) $fatal(1, "tb_drift: no +step_us=US");
        if ($test$plusargs("lower")) range_pin = 1'b0;
        out_fd = $fopen(out_path, "w");
        if (out_fd == 0) $fatal(1, "tb_drift: cannot write %s", out_path);

        #1 en = 1'b1;
        for (int sample = 0; sample < samples; sample++) begin
            #(step_us * 1000.0);
            e[0] = ~e[0];
            #1;
            $fdisplay(out_fd, "%.9e %0d %.9e", $realtime * 1e-9, $countones(e), vout);
        end
        $fclose(out_fd);
        $display("tb_drift: %0d samples", samples);
        $finish;
    end

endmodule
