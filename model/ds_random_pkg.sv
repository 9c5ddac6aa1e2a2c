// Seeded Gaussian draws for the models, written out so that Icarus and Verilator give the same values

`timescale 1ns / 1ps

package ds_random_pkg;

    // Seed scrambler, so that neighbouring seeds start far apart
    function automatic logic [63:0] seed_state(input logic [63:0] seed);
        logic [63:0] z;
        z = seed + 64'h9e37_79b9_7f4a_7c15;
        z = (z ^ (z >> 30)) * 64'hbf58_476d_1ce4_e5b9;
        z = (z ^ (z >> 27)) * 64'h94d0_49bb_1331_11eb;
        z = z ^ (z >> 31);
        return (z == 64'd0) ? 64'd1 : z;
    endfunction

    // xorshift64 step
    // Every model keeps its own state and writes `state = next_state(state)`. A task with the state
    // as an inout argument lets Verilator turn the module's state into a zeroed local of each
    // process, so every draw came out the same.
    function automatic logic [63:0] next_state(input logic [63:0] state);
        logic [63:0] next;
        next = state ^ (state << 13);
        next = next ^ (next >> 7);
        next = next ^ (next << 17);
        return next;
    endfunction

    // Uniform value in (0, 1) of one state
    function automatic real unit_interval(input logic [63:0] state);
        return (real'(state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Box-Muller: one standard normal value from two successive states
    function automatic real normal(input logic [63:0] first, input logic [63:0] second);
        return $sqrt(-2.0 * $ln(unit_interval(first))) * $cos(6.283185307179586 * unit_interval(second));
    endfunction

endpackage
