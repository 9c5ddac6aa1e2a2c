// Real-number model of the Dryspan stimulus
// The differential output is the transimpedance stage's measured curve applied to the steered
// current: I_diff = sum of (2 b - 1) I over the 64 units, the 3 dither groups and the 64 fine
// elements, less the fine array's unsteered current, which flows into SUMN whatever its controls
// say (leakage, or an element that switches nothing). The currents, the two
// curves and the noise come from block simulations and are read at time 0 from the file named by
// +stimulus. The noise is a fresh Gaussian draw at every change of the code for the band above
// 32.6 Hz, plus a slow drift in simulated time for the band from 0.03 to 32.6 Hz.

`timescale 1ns / 1ps

import ds_random_pkg::*;

module ds_stimulus_model (
    input  logic        EN,
    input  logic        RANGE,
    input  logic [63:0] T,
    input  logic [63:0] E,
    input  logic [2:0]  D,
    output real         VOUT
);

    localparam int CURVE_POINTS = 4096;
    localparam int DRIFT_BANDS = 6;
    localparam real DRIFT_STEP = 500e-6;

    real unit_current [0:63];
    real dither_current [0:2];
    real element_current [0:63];
    real unsteered_current;
    real noise_sigma [0:1];
    real curve_current [0:1][0:CURVE_POINTS-1];
    real curve_voltage [0:1][0:CURVE_POINTS-1];
    int curve_length [0:1];
    logic loaded = 1'b0;

    // Stimulus noise
    // Both terms are estimates from .noise of the transistor stimulus, since ngspice devices are
    // silent in transient. The controller changes the code once a step, so each sample that a
    // decision uses gets its own draw of the fast term.
    logic [63:0] noise_state;
    logic quiet = 1'b0;

    // Drift: one first-order process a band, with its corner at the band's geometric centre and
    // its variance the band's power, advanced exactly over the time since its last update
    real drift_rms [0:1][0:DRIFT_BANDS-1];
    real drift_time_constant [0:1][0:DRIFT_BANDS-1];
    real drift_value [0:1][0:DRIFT_BANDS-1];
    real drift_time [0:1];
    logic [63:0] drift_state;
    logic drifting = 1'b0;

    // Index of a name such as unit12, or -1 when the prefix differs or the index is not plain
    function automatic int indexed(input string name, input string prefix, input int count);
        string digits;
        int index;
        if (name.len() <= prefix.len() || name.substr(0, prefix.len() - 1) != prefix) return -1;
        digits = name.substr(prefix.len(), name.len() - 1);
        index = digits.atoi();
        if (index < 0 || index >= count || name != $sformatf("%s%0d", prefix, index)) return -1;
        return index;
    endfunction

    // Drift band edges in Hz
    function automatic real drift_edge(input int index);
        case (index)
            0: return 0.03;
            1: return 0.1;
            2: return 0.3;
            3: return 1.0;
            4: return 3.0;
            5: return 10.0;
            default: return 32.6;
        endcase
    endfunction

    // Band whose edges match within 1%, or -1
    function automatic int drift_band(input real low, input real high);
        real low_error, high_error;
        for (int band = 0; band < DRIFT_BANDS; band++) begin
            low_error = (low - drift_edge(band)) / drift_edge(band);
            high_error = (high - drift_edge(band + 1)) / drift_edge(band + 1);
            if (low_error * low_error <= 1e-4 && high_error * high_error <= 1e-4) return band;
        end
        return -1;
    endfunction

    // Parameter file
    // Every line is a name and values; '#' lines are comments. Each current, noise figure and drift
    // band must appear exactly once and each curve must rise in current, so a short or garbled file
    // stops the run.
    task automatic read_parameters(input string path);
        int fd, values, index, band;
        string line, name, extra;
        real first, second, third;
        int seen_unit [0:63];
        int seen_dither [0:2];
        int seen_element [0:63];
        int seen_unsteered;
        int seen_noise [0:1];
        int seen_drift [0:1][0:DRIFT_BANDS-1];
        int curve;

        seen_unsteered = 0;
        foreach (seen_unit[u]) seen_unit[u] = 0;
        foreach (seen_dither[g]) seen_dither[g] = 0;
        foreach (seen_element[e]) seen_element[e] = 0;
        seen_noise[0] = 0;
        seen_noise[1] = 0;
        for (int r = 0; r < 2; r++)
            for (int b = 0; b < DRIFT_BANDS; b++) seen_drift[r][b] = 0;
        curve_length[0] = 0;
        curve_length[1] = 0;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "ds_stimulus_model: cannot open %s", path);
        while ($fgets(line, fd) != 0) begin
            name = "";
            if ($sscanf(line, "%s", name) != 1 || name.len() == 0 || name.substr(0, 0) == "#") continue;

            // Count of values after the name, -1 when anything else follows them
            // $sscanf under Verilator returns -1, not the count, when the line ends before the format
            values = 0;
            if ($sscanf(line, "%s %g %g %g", name, first, second, third) == 4) values = 3;
            else if ($sscanf(line, "%s %g %g", name, first, second) == 3) values = 2;
            else if ($sscanf(line, "%s %g", name, first) == 2) values = 1;
            case (values)
                3: if ($sscanf(line, "%s %g %g %g %s", name, first, second, third, extra) == 5) values = -1;
                2: if ($sscanf(line, "%s %g %g %s", name, first, second, extra) == 4) values = -1;
                1: if ($sscanf(line, "%s %g %s", name, first, extra) == 3) values = -1;
                default: if ($sscanf(line, "%s %s", name, extra) == 2) values = -1;
            endcase

            if (name == "drift_upper" || name == "drift_lower") begin
                curve = (name == "drift_upper") ? 1 : 0;
                if (values != 3) $fatal(1, "ds_stimulus_model: %s: '%s' needs F_LOW F_HIGH and an rms", path, name);
                band = drift_band(first, second);
                if (band < 0) $fatal(1, "ds_stimulus_model: %s: %s %g to %g Hz is not a drift band", path, name, first, second);
                if (!(third >= 0.0) || third > 1.0) $fatal(1, "ds_stimulus_model: %s: %s rms %g", path, name, third);
                drift_rms[curve][band] = third;
                drift_time_constant[curve][band] = 1.0 / (6.283185307179586 * $sqrt(first * second));
                seen_drift[curve][band]++;
                continue;
            end

            if (name == "curve_upper" || name == "curve_lower") begin
                curve = (name == "curve_upper") ? 1 : 0;
                if (values != 2) $fatal(1, "ds_stimulus_model: %s: '%s' needs a current and a voltage", path, name);
                if (curve_length[curve] == CURVE_POINTS) $fatal(1, "ds_stimulus_model: %s: %s too long", path, name);
                if (curve_length[curve] > 0 && first <= curve_current[curve][curve_length[curve] - 1])
                    $fatal(1, "ds_stimulus_model: %s: %s current does not rise at %g", path, name, first);
                curve_current[curve][curve_length[curve]] = first;
                curve_voltage[curve][curve_length[curve]] = second;
                curve_length[curve]++;
                continue;
            end

            if (values != 1) $fatal(1, "ds_stimulus_model: %s: '%s' needs exactly one value", path, name);
            if (name == "fine_unsteered") begin
                unsteered_current = first;
                seen_unsteered++;
            end else if (name == "noise_upper" || name == "noise_lower") begin
                index = (name == "noise_upper") ? 1 : 0;
                if (!(first >= 0.0)) $fatal(1, "ds_stimulus_model: %s: %s %g", path, name, first);
                noise_sigma[index] = first;
                seen_noise[index]++;
            end else if (indexed(name, "unit", 64) >= 0) begin
                index = indexed(name, "unit", 64);
                unit_current[index] = first;
                seen_unit[index]++;
            end else if (indexed(name, "dither", 3) >= 0) begin
                index = indexed(name, "dither", 3);
                dither_current[index] = first;
                seen_dither[index]++;
            end else if (indexed(name, "element", 64) >= 0) begin
                index = indexed(name, "element", 64);
                element_current[index] = first;
                seen_element[index]++;
            end else begin
                $fatal(1, "ds_stimulus_model: %s: unknown name '%s'", path, name);
            end
        end
        $fclose(fd);

        foreach (seen_unit[u])
            if (seen_unit[u] != 1) $fatal(1, "ds_stimulus_model: %s: unit%0d given %0d times", path, u, seen_unit[u]);
        foreach (seen_dither[g])
            if (seen_dither[g] != 1) $fatal(1, "ds_stimulus_model: %s: dither%0d given %0d times", path, g, seen_dither[g]);
        foreach (seen_element[e])
            if (seen_element[e] != 1)
                $fatal(1, "ds_stimulus_model: %s: element%0d given %0d times", path, e, seen_element[e]);
        if (seen_unsteered != 1)
            $fatal(1, "ds_stimulus_model: %s: fine_unsteered given %0d times", path, seen_unsteered);
        if (seen_noise[0] != 1 || seen_noise[1] != 1)
            $fatal(1, "ds_stimulus_model: %s: noise_upper and noise_lower must each be given once", path);
        for (int r = 0; r < 2; r++)
            for (int b = 0; b < DRIFT_BANDS; b++)
                if (seen_drift[r][b] != 1)
                    $fatal(1, "ds_stimulus_model: %s: %s %g to %g Hz given %0d times", path,
                           (r == 1) ? "drift_upper" : "drift_lower", drift_edge(b), drift_edge(b + 1), seen_drift[r][b]);
        if (curve_length[0] < 2 || curve_length[1] < 2)
            $fatal(1, "ds_stimulus_model: %s: each curve needs at least two points", path);
    endtask

    // Steered current, SUMP minus SUMN
    function automatic real differential_current(input logic [63:0] therm, input logic [63:0] elements,
                                                 input logic [2:0] dither);
        real total;
        total = -unsteered_current;
        for (int u = 0; u < 64; u++) total += therm[u] ? unit_current[u] : -unit_current[u];
        for (int g = 0; g < 3; g++) total += dither[g] ? dither_current[g] : -dither_current[g];
        for (int e = 0; e < 64; e++) total += elements[e] ? element_current[e] : -element_current[e];
        return total;
    endfunction

    // Transfer curve, linear between its points
    function automatic real transfer(input int curve, input real current);
        int low, high, middle;
        low = 0;
        high = curve_length[curve] - 1;
        if (current < curve_current[curve][low] || current > curve_current[curve][high])
            $fatal(1, "ds_stimulus_model: %g A lies outside the %s curve", current, (curve == 1) ? "upper" : "lower");
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (current < curve_current[curve][middle]) high = middle;
            else low = middle;
        end
        return curve_voltage[curve][low] + (curve_voltage[curve][high] - curve_voltage[curve][low])
               * (current - curve_current[curve][low]) / (curve_current[curve][high] - curve_current[curve][low]);
    endfunction

    // Standard normal draws of the two generators
    function automatic real noise_draw();
        logic [63:0] first;
        noise_state = next_state(noise_state);
        first = noise_state;
        noise_state = next_state(noise_state);
        return normal(first, noise_state);
    endfunction

    function automatic real drift_draw();
        logic [63:0] first;
        drift_state = next_state(drift_state);
        first = drift_state;
        drift_state = next_state(drift_state);
        return normal(first, drift_state);
    endfunction

    // Drift of one range now, its processes advanced when DRIFT_STEP or more has passed
    function automatic real drift(input int upper);
        real now, elapsed, decay, total;
        now = $realtime * 1e-9;
        elapsed = now - drift_time[upper];
        if (elapsed >= DRIFT_STEP) begin
            for (int band = 0; band < DRIFT_BANDS; band++) begin
                if (drift_rms[upper][band] > 0.0) begin
                    decay = $exp(-elapsed / drift_time_constant[upper][band]);
                    drift_value[upper][band] = decay * drift_value[upper][band]
                                               + drift_rms[upper][band] * $sqrt(1.0 - decay * decay) * drift_draw();
                end
            end
            drift_time[upper] = now;
        end
        total = 0.0;
        for (int band = 0; band < DRIFT_BANDS; band++) total += drift_value[upper][band];
        return total;
    endfunction

    initial begin
        string path;
        logic [63:0] seed;
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "ds_stimulus_model: no +stimulus=PATH");
        read_parameters(path);
        if (!$value$plusargs("stimulus_seed=%d", seed)) seed = 64'd1;
        noise_state = seed_state(seed);
        drift_state = seed_state(~seed);
        quiet = $test$plusargs("stimulus_quiet");
        drifting = !quiet && !$test$plusargs("stimulus_no_drift");

        // Each process starts from its stationary spread
        for (int r = 0; r < 2; r++) begin
            drift_time[r] = 0.0;
            for (int b = 0; b < DRIFT_BANDS; b++) drift_value[r][b] = drift_rms[r][b] * drift_draw();
        end
        loaded = 1'b1;
    end

    always @(EN or RANGE or T or E or D or loaded) begin
        int curve;
        if (!loaded || EN !== 1'b1) VOUT = 0.0;
        else begin
            curve = RANGE ? 1 : 0;
            VOUT = transfer(curve, differential_current(T, E, D));
            if (!quiet && noise_sigma[curve] > 0.0) VOUT += noise_sigma[curve] * noise_draw();
            if (drifting) VOUT += drift(curve);
        end
    end

endmodule
