// Stimulus model at a list of codes: each line of +codes is 'range T_hex E_hex D', and each line
// of +out gets the same fields and the differential output in volts, without stimulus noise

`timescale 1ns / 1ps

module tb_codes;

    logic en = 1'b0;
    logic range_pin = 1'b1;
    logic [63:0] t = '0;
    logic [63:0] e = '0;
    logic [2:0] d = '0;
    real vout;

    ds_stimulus_model stimulus (.EN(en), .RANGE(range_pin), .T(t), .E(e), .D(d), .VOUT(vout));

    initial begin
        string codes_path, out_path, line, first;
        int codes_fd, out_fd, fields, range_value, dither_value, count;
        logic [63:0] therm, elements;

        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "tb_codes: no +codes=PATH");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "tb_codes: no +out=PATH");
        if (!$test$plusargs("stimulus_quiet")) $fatal(1, "tb_codes: run with +stimulus_quiet");
        codes_fd = $fopen(codes_path, "r");
        if (codes_fd == 0) $fatal(1, "tb_codes: cannot open %s", codes_path);
        out_fd = $fopen(out_path, "w");
        if (out_fd == 0) $fatal(1, "tb_codes: cannot write %s", out_path);

        #1 en = 1'b1;
        count = 0;
        while ($fgets(line, codes_fd) != 0) begin
            first = "";
            if ($sscanf(line, "%s", first) <= 0 || first.len() == 0 || first.substr(0, 0) == "#") continue;
            fields = $sscanf(line, "%d %h %h %d", range_value, therm, elements, dither_value);
            if (fields != 4 || range_value < 0 || range_value > 1 || dither_value < 0 || dither_value > 7)
                $fatal(1, "tb_codes: %s: expected 'range T_hex E_hex D', got '%s'", codes_path, line);
            range_pin = range_value[0];
            t = therm;
            e = elements;
            d = 3'(dither_value);
            #1;
            $fdisplay(out_fd, "%0d %016h %016h %0d %.9e", range_value, t, e, dither_value, vout);
            count++;
        end
        $fclose(codes_fd);
        $fclose(out_fd);
        if (count == 0) $fatal(1, "tb_codes: %s holds no codes", codes_path);
        $display("tb_codes: %0d codes", count);
        $finish;
    end

endmodule
