// ADC under test: 10 bits over 0.5 V p-p (RANGE = 1) or 0.25 V p-p (RANGE = 0), centred on zero
// Transition k sits at (k - 512 + INL_k) LSB, with INL_k linear between the breakpoints of the
// +adc_profile file (an ideal ADC without one). Each sample gets seeded Gaussian noise
// (+adc_noise_lsb, default 0.25 LSB rms, +adc_seed), and CODE presents the sample taken
// LATENCY rising edges earlier, the level at the input itself when LATENCY = 0.

`timescale 1ns / 1ps

import ds_random_pkg::*;

module ds_adc_model #(
    parameter int LATENCY = 1
) (
    input  logic       CLK,
    input  logic       RANGE,
    input  real        VIN,
    output logic [9:0] CODE
);

    localparam int CODES = 1024;

    if (LATENCY < 0 || LATENCY > 4) begin : latency_check
        $error("ds_adc_model: LATENCY must be 0 to 4");
    end

    real transition [1:CODES-1];
    real noise_lsb = 0.25;
    logic [63:0] noise_state;
    logic loaded = 1'b0;

    // One noise draw in LSB a sample
    function automatic real sample_noise();
        logic [63:0] first;
        if (noise_lsb <= 0.0) return 0.0;
        noise_state = next_state(noise_state);
        first = noise_state;
        noise_state = next_state(noise_state);
        return noise_lsb * normal(first, noise_state);
    endfunction

    // INL profile
    // Breakpoints 'k inl_lsb' from k = 0 to 1023 with k rising; transitions may meet (a missing
    // code) but never fold back.
    task automatic read_profile(input string path);
        int fd, fields, count, k, last_k;
        string line, first;
        real inl, last_inl;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "ds_adc_model: cannot open %s", path);
        count = 0;
        last_k = -1;
        last_inl = 0.0;
        while ($fgets(line, fd) != 0) begin
            first = "";
            if ($sscanf(line, "%s", first) <= 0 || first.len() == 0 || first.substr(0, 0) == "#") continue;
            fields = $sscanf(line, "%d %g", k, inl);
            if (fields != 2 || first != $sformatf("%0d", k))
                $fatal(1, "ds_adc_model: %s: expected 'k inl', got '%s'", path, line);
            if (k <= last_k || k > CODES - 1) $fatal(1, "ds_adc_model: %s: k = %0d out of order", path, k);
            if (count == 0 && k != 0) $fatal(1, "ds_adc_model: %s: the first breakpoint must be k = 0", path);
            for (int code = last_k + 1; code <= k; code++) begin
                if (code >= 1)
                    transition[code] = code - CODES / 2
                                       + last_inl + (inl - last_inl) * (code - last_k) / real'(k - last_k);
            end
            last_k = k;
            last_inl = inl;
            count++;
        end
        $fclose(fd);
        if (count < 2 || last_k != CODES - 1)
            $fatal(1, "ds_adc_model: %s: breakpoints must run from k = 0 to k = %0d", path, CODES - 1);
        for (int code = 2; code < CODES; code++)
            if (transition[code] < transition[code - 1])
                $fatal(1, "ds_adc_model: %s: transitions fold back at k = %0d", path, code);
    endtask

    initial begin
        string path;
        logic [63:0] seed;
        for (int code = 1; code < CODES; code++) transition[code] = code - CODES / 2;
        if ($value$plusargs("adc_profile=%s", path)) read_profile(path);
        if ($value$plusargs("adc_noise_lsb=%g", noise_lsb) && noise_lsb < 0.0)
            $fatal(1, "ds_adc_model: negative +adc_noise_lsb");
        if (!$value$plusargs("adc_seed=%d", seed)) seed = 64'd1;
        noise_state = seed_state(seed);
        loaded = 1'b1;
    end

    // Code of one sample: the number of transitions at or below the input
    function automatic logic [9:0] quantize(input real volts, input logic upper, input real noise);
        real position;
        int low, high, middle;
        position = volts / ((upper ? 0.5 : 0.25) / CODES) + noise;
        if (position < transition[1]) return 10'd0;
        if (position >= transition[CODES - 1]) return 10'(CODES - 1);
        low = 1;
        high = CODES - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (position >= transition[middle]) low = middle;
            else high = middle;
        end
        return 10'(low);
    endfunction

    // Sampling and latency
    logic [9:0] pipeline [0:3];
    logic [9:0] level_code = 10'd0;

    initial foreach (pipeline[stage]) pipeline[stage] = 10'd0;

    always @(posedge CLK) begin
        real noise;
        if (loaded) begin
            noise = sample_noise();
            pipeline[0] <= quantize(VIN, RANGE === 1'b1, noise);
        end
        for (int stage = 1; stage < 4; stage++) pipeline[stage] <= pipeline[stage - 1];
    end

    generate
        if (LATENCY == 0) begin : level
            always @(VIN or RANGE or loaded) begin
                real noise;
                if (loaded) begin
                    noise = sample_noise();
                    level_code = quantize(VIN, RANGE === 1'b1, noise);
                end
            end
            assign CODE = level_code;
        end else begin : sampled
            assign CODE = pipeline[LATENCY - 1];
        end
    endgenerate

endmodule
