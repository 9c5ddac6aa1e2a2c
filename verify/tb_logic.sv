// Self-checking bench of ds_controller around the real-number model of the stimulus and the ADC

`timescale 1ns / 1ps

module tb_logic;

    parameter int ADC_LATENCY = 1;
    localparam int IDLE_CYCLES = 4;
    localparam real PERIOD = 20000.0;
    localparam int MAX_REPORTED = 30;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic ready = 1'b0;
    logic range_pin = 1'b1;
    logic quick = 1'b1;
    logic [9:0] k = 10'd512;
    logic [9:0] adc_code, model_code;
    logic [63:0] t;
    logic [63:0] e;
    logic [2:0] d;
    logic [17:0] sum;
    logic done, clip;
    real vout;

    // Stand-in ADC for the searches that must end at an end of their range, which the model's
    // span never reaches: it reads 0 below a limit on 32 d_M + d_L and 1023 from there on. The
    // trial is held until its decision, so the code is right at every latency. d_L is the count of
    // fine elements in SUMP under any configuration.
    int standin_limit = -1;
    logic [9:0] standin_code;
    assign standin_code = (32 * $countones(t) + $countones(e) < standin_limit) ? 10'd0 : 10'd1023;
    assign adc_code = (standin_limit >= 0) ? standin_code : model_code;

    ds_controller #(.ADC_LATENCY(ADC_LATENCY), .IDLE_CYCLES(IDLE_CYCLES)) dut (
        .CLK(clk), .EN(en), .READY(ready), .RANGE(range_pin), .QUICK(quick), .K(k), .ADC_CODE(adc_code),
        .T(t), .E(e), .D(d), .SUM(sum), .DONE(done), .CLIP(clip)
    );

    ds_stimulus_model stimulus (.EN(en), .RANGE(range_pin), .T(t), .E(e), .D(d), .VOUT(vout));
    ds_adc_model #(.LATENCY(ADC_LATENCY)) adc (.CLK(clk), .RANGE(range_pin), .VIN(vout), .CODE(model_code));

    always #(PERIOD / 2) clk = ~clk;

    string label = "run";
    logic exact = 1'b1;
    int checks = 0;
    int failures = 0;

    // Failures by kind: outputs against the cycle reference at every falling edge, search results
    // against the predictions, and the checks made at once after a change of an input
    typedef enum {CYCLE, PREDICTED, EVENT} kind_t;
    int failures_of [3] = '{0, 0, 0};
    int trials = 0;
    int measurements = 0;

    task automatic check(input kind_t kind, input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            failures_of[kind]++;
            if (failures <= MAX_REPORTED)
                $display("FAIL L=%0d %s at %0.1f us: %s", ADC_LATENCY, label, $realtime / 1000.0, what);
        end
    endtask

    // Thermometer rule: configuration j switches unit u on when (u - 8j) mod 64 < code
    function automatic logic [63:0] rule(input int code, input int config_index);
        logic [63:0] bits;
        for (int u = 0; u < 64; u++) bits[u] = (((u - 8 * config_index) % 64 + 64) % 64) < code;
        return bits;
    endfunction

    // Fine rule: configuration j puts element e at place p = (e - 8j) mod 64, place p serves fine
    // bit floor(log2(p + 1)), and place 63 is the remainder, never in SUMP
    function automatic logic [63:0] fine_rule(input int code, input int config_index);
        logic [63:0] bits;
        int place, fine_bit;
        for (int element = 0; element < 64; element++) begin
            place = ((element - 8 * config_index) % 64 + 64) % 64;
            fine_bit = 0;
            while ((2 << fine_bit) <= place + 1) fine_bit++;
            bits[element] = (place != 63) && ((code >> fine_bit) & 1) == 1;
        end
        return bits;
    endfunction

    function automatic int pairs_of(input logic quick_mode);
        return quick_mode ? 4 : 64;
    endfunction

    // Quick mode: configurations 0, 2, 4, 6 without dither; full mode: configuration-major over 8 x 8
    function automatic int config_of(input int pair, input logic quick_mode);
        return quick_mode ? 2 * pair : pair / 8;
    endfunction

    function automatic int dither_of(input int pair, input logic quick_mode);
        return quick_mode ? 0 : pair % 8;
    endfunction

    // Predicted results
    // A second stimulus and ADC on a clock of their own answer each trial of a search done here,
    // nanoseconds apart, without the controller. The probe's input is held over three of its
    // edges, so the code read is the one of that input alone.
    logic probe_clk = 1'b0;
    logic probe_range = 1'b1;
    logic [63:0] probe_t = '0;
    logic [63:0] probe_e = '0;
    logic [2:0] probe_d = '0;
    logic [9:0] probe_code;
    real probe_vout;

    ds_stimulus_model probe_stimulus (.EN(1'b1), .RANGE(probe_range), .T(probe_t), .E(probe_e), .D(probe_d),
                                      .VOUT(probe_vout));
    ds_adc_model #(.LATENCY(1)) probe_adc (.CLK(probe_clk), .RANGE(probe_range), .VIN(probe_vout),
                                           .CODE(probe_code));

    task automatic probe(input int msb, input int fine, input int config_index, input int dither,
                         input logic range_value, output int code);
        probe_t = rule(msb, config_index);
        probe_e = fine_rule(fine, config_index);
        probe_d = 3'(dither);
        probe_range = range_value;
        repeat (3) begin
            #1 probe_clk = 1'b1;
            #1 probe_clk = 1'b0;
        end
        #1 code = int'(probe_code);
    endtask

    task automatic answer(input int msb, input int fine, input int config_index, input int dither,
                          input logic range_value, output int code);
        if (standin_limit >= 0) code = (32 * msb + fine < standin_limit) ? 0 : 1023;
        else probe(msb, fine, config_index, dither, range_value, code);
    endtask

    localparam int TABLE_SIZE = 48;
    int predicted_count = 0;
    int predicted_limit [TABLE_SIZE];
    int predicted_k [TABLE_SIZE];
    logic predicted_range [TABLE_SIZE];
    logic predicted_quick [TABLE_SIZE];
    int predicted_msb [TABLE_SIZE][64];
    int predicted_fine [TABLE_SIZE][64];

    function automatic int prediction_of(input int k_value, input logic range_value, input logic quick_mode);
        for (int entry = 0; entry < predicted_count; entry++)
            if (predicted_k[entry] == k_value && predicted_range[entry] == range_value
                && predicted_quick[entry] == quick_mode && predicted_limit[entry] == standin_limit)
                return entry;
        return -1;
    endfunction

    // Binary search of every pair: MSB bits 5 to 0 with the fine code at 16, then fine bits 5 to 0
    task automatic predict(input int k_value, input logic range_value, input logic quick_mode);
        int entry, msb, fine, trial, code;
        if (!exact && standin_limit < 0 || prediction_of(k_value, range_value, quick_mode) >= 0) return;
        entry = predicted_count;
        if (entry == TABLE_SIZE) $fatal(1, "prediction table full");
        predicted_count++;
        predicted_limit[entry] = standin_limit;
        predicted_k[entry] = k_value;
        predicted_range[entry] = range_value;
        predicted_quick[entry] = quick_mode;
        for (int pair = 0; pair < pairs_of(quick_mode); pair++) begin
            msb = 0;
            for (int b = 5; b >= 0; b--) begin
                trial = msb | (1 << b);
                answer(trial, 16, config_of(pair, quick_mode), dither_of(pair, quick_mode), range_value, code);
                if (code < k_value) msb = trial;
            end
            fine = 0;
            for (int b = 5; b >= 0; b--) begin
                trial = fine | (1 << b);
                answer(msb, trial, config_of(pair, quick_mode), dither_of(pair, quick_mode), range_value, code);
                if (code < k_value) fine = trial;
            end
            predicted_msb[entry][pair] = msb;
            predicted_fine[entry][pair] = fine;
        end
    endtask

    // Cycle reference
    // Inputs are sampled at the falling edge, because the bench changes them only in the first
    // half of a period; the reference then steps at the rising edge as the controller should.
    typedef enum {REF_OFF, REF_SEARCH, REF_FINISHED} ref_phase_t;
    ref_phase_t ref_phase = REF_OFF;
    int ref_edges = 0;
    int ref_restart_in = 0;
    int ref_k;
    logic ref_range, ref_quick;
    int ref_pair, ref_step, ref_wait, ref_msb, ref_fine, ref_trial_msb, ref_trial_fine;
    int ref_sum = 0;
    logic ref_clip = 1'b0;
    int ref_prediction;

    logic seen_enabled;
    logic [9:0] seen_adc, seen_k;
    logic seen_range, seen_quick;

    function automatic logic inputs_changed();
        return int'(k) != ref_k || range_pin !== ref_range || quick !== ref_quick;
    endfunction

    task automatic ref_reset();
        ref_phase = REF_OFF;
        ref_edges = 0;
        ref_restart_in = 0;
        ref_sum = 0;
        ref_clip = 1'b0;
    endtask

    task automatic ref_start();
        ref_k = int'(seen_k);
        ref_range = seen_range;
        ref_quick = seen_quick;
        ref_prediction = prediction_of(ref_k, ref_range, ref_quick);
        ref_phase = REF_SEARCH;
        ref_restart_in = 0;
        ref_sum = 0;
        ref_clip = (ref_k == 0);
        ref_pair = 0;
        ref_step = 0;
        ref_msb = 0;
        ref_fine = 0;
        ref_trial_msb = 32;
        ref_trial_fine = 16;
        ref_wait = ADC_LATENCY;
    endtask

    task automatic ref_pair_done();
        int code, want;
        code = 32 * ref_msb + ref_fine;
        ref_sum += code;
        if (ref_msb == 0 || ref_msb == 63 || ref_fine == 0 || ref_fine == 63) ref_clip = 1'b1;
        if (ref_prediction >= 0) begin
            want = 32 * predicted_msb[ref_prediction][ref_pair] + predicted_fine[ref_prediction][ref_pair];
            check(PREDICTED, code == want, $sformatf("k=%0d range=%0b quick=%0b pair %0d: d=%0d, predicted %0d",
                                          ref_k, ref_range, ref_quick, ref_pair, code, want));
        end
        ref_pair++;
        if (ref_pair == pairs_of(ref_quick)) begin
            ref_phase = REF_FINISHED;
        end else begin
            ref_step = 0;
            ref_msb = 0;
            ref_fine = 0;
            ref_trial_msb = 32;
            ref_trial_fine = 16;
        end
    endtask

    // One step: a trial waits one cycle for its sample and ADC_LATENCY more for its code
    task automatic ref_advance();
        logic keep;
        if (ref_wait > 0) begin
            ref_wait--;
            return;
        end
        keep = (int'(seen_adc) < ref_k);
        if (ref_step < 6) begin
            if (keep) ref_msb = ref_trial_msb;
        end else begin
            if (keep) ref_fine = ref_trial_fine;
        end
        ref_step++;
        ref_wait = ADC_LATENCY;
        if (ref_step < 6) begin
            ref_trial_msb = ref_msb + (32 >> ref_step);
        end else if (ref_step < 12) begin
            ref_trial_msb = ref_msb;
            ref_trial_fine = ref_fine + (32 >> (ref_step - 6));
        end else begin
            ref_pair_done();
        end
    endtask

    always @(negedge clk) begin
        seen_enabled = en && ready;
        seen_adc = adc_code;
        seen_k = k;
        seen_range = range_pin;
        seen_quick = quick;
    end

    always @(negedge en or negedge ready) ref_reset();

    // A change of K, RANGE or QUICK during a measurement restarts it on the third edge
    always @(posedge clk) begin
        if (!seen_enabled) begin
            ref_reset();
        end else if (ref_phase == REF_OFF) begin
            ref_edges++;
            if (ref_edges == 2 + IDLE_CYCLES) ref_start();
        end else if (ref_restart_in == 1) begin
            ref_start();
        end else begin
            if (ref_restart_in > 1) ref_restart_in--;
            else if (int'(seen_k) != ref_k || seen_range !== ref_range || seen_quick !== ref_quick)
                ref_restart_in = 2;
            if (ref_phase == REF_SEARCH) ref_advance();
        end
    end

    // Every output against the reference, at every falling edge
    always @(negedge clk) begin
        logic [63:0] want_t, want_e;
        int want_f, want_d, want_config;
        logic want_done;
        if (ref_phase == REF_SEARCH) begin
            want_t = rule(ref_trial_msb, config_of(ref_pair, ref_quick));
            want_f = ref_trial_fine;
            want_d = dither_of(ref_pair, ref_quick);
            want_config = config_of(ref_pair, ref_quick);
        end else begin
            want_t = rule(32, 0);
            want_f = 16;
            want_d = 4;
            want_config = 0;
        end
        want_e = fine_rule(want_f, want_config);
        want_done = (ref_phase == REF_FINISHED) && !inputs_changed();
        check(CYCLE, t === want_t, $sformatf("T %h, expected %h (pair %0d, step %0d, MSB trial %0d)",
                                      t, want_t, ref_pair, ref_step, ref_trial_msb));
        check(CYCLE, e === want_e, $sformatf("E %h, expected %h (fine trial %0d, configuration %0d, pair %0d, step %0d)",
                                      e, want_e, want_f, want_config, ref_pair, ref_step));
        check(CYCLE, d === 3'(want_d), $sformatf("D %0d, expected %0d (pair %0d)", d, want_d, ref_pair));
        check(CYCLE, sum === 18'(ref_sum), $sformatf("SUM %0d, expected %0d", sum, ref_sum));
        check(CYCLE, done === want_done, $sformatf("DONE %b, expected %b", done, want_done));
        check(CYCLE, clip === ref_clip, $sformatf("CLIP %b, expected %b", clip, ref_clip));
        if (ref_phase == REF_SEARCH && ref_wait == ADC_LATENCY) trials++;
    end

    // Scenarios
    task automatic after_edge();
        @(posedge clk);
        #(PERIOD / 4);
    endtask

    task automatic wait_finished(input string what);
        int limit;
        limit = 64 * 12 * (1 + ADC_LATENCY) + 20;
        for (int cycle = 0; cycle < limit && !(ref_phase == REF_FINISHED && done === 1'b1); cycle++)
            @(negedge clk);
        check(EVENT, ref_phase == REF_FINISHED && done === 1'b1, $sformatf("%s: DONE never rose", what));
    endtask

    task automatic final_checks(input string what);
        int entry, total;
        logic clipped;
        measurements++;
        entry = prediction_of(ref_k, ref_range, ref_quick);
        if (entry < 0) return;
        total = 0;
        clipped = (ref_k == 0);
        for (int pair = 0; pair < pairs_of(ref_quick); pair++) begin
            total += 32 * predicted_msb[entry][pair] + predicted_fine[entry][pair];
            if (predicted_msb[entry][pair] == 0 || predicted_msb[entry][pair] == 63
                || predicted_fine[entry][pair] == 0 || predicted_fine[entry][pair] == 63)
                clipped = 1'b1;
        end
        check(PREDICTED, sum === 18'(total), $sformatf("%s: SUM %0d, predicted %0d", what, sum, total));
        check(PREDICTED, clip === clipped, $sformatf("%s: CLIP %b, predicted %b", what, clip, clipped));
    endtask

    // New inputs after an edge, with DONE dropped at once when it was high
    task automatic set_inputs(input int k_value, input logic range_value, input logic quick_mode);
        logic was_done;
        if (k_value == int'(k) && range_value === range_pin && quick_mode === quick)
            $fatal(1, "set_inputs: k=%0d range=%0b quick=%0b unchanged, so nothing would restart", k_value,
                   range_value, quick_mode);
        predict(k_value, range_value, quick_mode);
        after_edge();
        was_done = done;
        k = 10'(k_value);
        range_pin = range_value;
        quick = quick_mode;
        #1;
        if (was_done) check(EVENT, done === 1'b0, $sformatf("k=%0d: DONE still high 1 ns after a change", k_value));
    endtask

    task automatic measure(input int k_value, input logic range_value, input logic quick_mode);
        string what;
        what = $sformatf("k=%0d range=%0b quick=%0b", k_value, range_value, quick_mode);
        set_inputs(k_value, range_value, quick_mode);
        wait_finished(what);
        final_checks(what);
    endtask

    // Start one measurement and change one input part-way through it
    task automatic change_mid_search(input int k_value, input logic range_value, input logic quick_mode,
                                     input int cycles, input int k_next, input logic range_next,
                                     input logic quick_next);
        string what;
        set_inputs(k_value, range_value, quick_mode);
        predict(k_next, range_next, quick_next);
        repeat (cycles) @(posedge clk);
        what = $sformatf("k=%0d range=%0b quick=%0b after a change at cycle %0d", k_next, range_next,
                         quick_next, cycles);
        check(EVENT, ref_phase == REF_SEARCH, $sformatf("%s: measurement not running at the change", what));
        after_edge();
        k = 10'(k_next);
        range_pin = range_next;
        quick = quick_next;
        #1;
        check(EVENT, done === 1'b0, $sformatf("%s: DONE high", what));
        wait_finished(what);
        final_checks(what);
    endtask

    // READY follows EN into the bias start-up: it rises a few edges after EN and 0.4 period off
    // EN's own phase, so that the two releases are told apart.
    task automatic enable_then_ready(input int ready_edges);
        en = 1'b1;
        repeat (ready_edges) @(posedge clk);
        #(PERIOD * 0.4);
        ready = 1'b1;
    endtask

    // EN, or READY alone, dropped between edges: everything reset at once, held while low, and a
    // new start after
    task automatic enable_drop(input int cycles, input logic ready_only, input int k_next, input logic range_next,
                               input logic quick_next);
        string what;
        what = $sformatf("%s dropped at cycle %0d, then k=%0d", ready_only ? "READY" : "EN", cycles, k_next);
        predict(k_next, range_next, quick_next);
        repeat (cycles) @(posedge clk);
        check(EVENT, ref_phase == REF_SEARCH, $sformatf("%s: measurement not running at the drop", what));
        #(PERIOD * 0.3);
        if (ready_only) begin
            ready = 1'b0;
        end else begin
            en = 1'b0;
            #5 ready = 1'b0;
        end
        #1;
        check(EVENT, t === rule(32, 0) && e === fine_rule(16, 0) && d === 3'd4,
              $sformatf("%s: arrays not parked at once", what));
        check(EVENT, sum === 18'd0 && done === 1'b0 && clip === 1'b0,
              $sformatf("%s: SUM, DONE or CLIP not cleared at once", what));
        k = 10'(k_next);
        range_pin = range_next;
        quick = quick_next;
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        if (ready_only) begin
            #(PERIOD * 0.15) ready = 1'b1;
        end else begin
            enable_then_ready(2);
        end
        wait_finished(what);
        final_checks(what);
    endtask

    task automatic measure_standin(input int k_value, input int limit);
        after_edge();
        standin_limit = limit;
        measure(k_value, 1'b1, 1'b1);
        after_edge();
        standin_limit = -1;
    endtask

    task automatic report();
        $display("logic L=%0d %s: %0d measurements, %0d trials", ADC_LATENCY, label, measurements, trials);
        $display("logic L=%0d %s: failed %0d against the cycle reference, %0d against the predictions,",
                 ADC_LATENCY, label, failures_of[CYCLE], failures_of[PREDICTED], " %0d at events", failures_of[EVENT]);
        $display("logic L=%0d %s: %0d checks, %0d failed", ADC_LATENCY, label, checks, failures);
    endtask

    initial begin
        real noise;
        void'($value$plusargs("label=%s", label));
        // The ADC model draws noise unless told otherwise, so predictions need +adc_noise_lsb=0
        exact = $value$plusargs("adc_noise_lsb=%f", noise) && noise == 0.0;

        // Power-up with EN and READY low, then the first measurement
        predict(512, 1'b1, 1'b1);
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        enable_then_ready(3);
        wait_finished("first measurement after power-up");
        final_checks("first measurement after power-up");

        // A short run for the project's tests: one quick measurement passes all four of its
        // configurations and every fine bit
        if ($test$plusargs("first_only")) begin
            report();
            $finish;
        end

        // Quick measurements across the codes on both ranges, k = 0 with CLIP
        measure(1, 1'b1, 1'b1);
        measure(37, 1'b1, 1'b1);
        measure(700, 1'b1, 1'b1);
        measure(1023, 1'b1, 1'b1);
        measure(0, 1'b1, 1'b1);
        measure(5, 1'b0, 1'b1);
        measure(250, 1'b0, 1'b1);
        measure(801, 1'b0, 1'b1);
        measure(1022, 1'b0, 1'b1);

        // Full measurements
        measure(512, 1'b1, 1'b0);
        measure(1, 1'b1, 1'b0);
        measure(1023, 1'b0, 1'b0);
        measure(333, 1'b0, 1'b0);

        // Searches that end at the ends of their ranges
        measure_standin(600, 32 * 63 + 40);
        measure_standin(601, 20);
        measure_standin(602, 32 * 63 + 64);
        measure_standin(603, 0);
        measure_standin(604, 1000);

        // K, RANGE and QUICK changed mid-search
        change_mid_search(400, 1'b1, 1'b1, 17, 401, 1'b1, 1'b1);
        change_mid_search(640, 1'b1, 1'b0, 301, 640, 1'b0, 1'b0);
        change_mid_search(90, 1'b0, 1'b0, 40, 90, 1'b0, 1'b1);
        change_mid_search(900, 1'b1, 1'b1, 4, 150, 1'b1, 1'b0);

        // EN or READY dropped mid-search
        set_inputs(777, 1'b1, 1'b0);
        enable_drop(123, 1'b0, 222, 1'b1, 1'b1);
        set_inputs(512, 1'b0, 1'b1);
        enable_drop(9, 1'b0, 830, 1'b0, 1'b0);
        set_inputs(64, 1'b1, 1'b1);
        enable_drop(30, 1'b1, 65, 1'b1, 1'b0);

        report();
        $finish;
    end

    initial begin
        #(PERIOD * 200000);
        $display("FAIL L=%0d %s: time-out", ADC_LATENCY, label);
        $display("logic L=%0d %s: %0d checks, %0d failed", ADC_LATENCY, label, checks + 1, failures + 1);
        $finish;
    end

endmodule
