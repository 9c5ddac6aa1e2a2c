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

    // xorshift64, then a uniform draw in (0, 1)
    task automatic uniform(inout logic [63:0] state, output real value);
        state = state ^ (state << 13);
        state = state ^ (state >> 7);
        state = state ^ (state << 17);
        value = (real'(state >> 11) + 0.5) / 9007199254740992.0;
    endtask

    // Box-Muller: one standard normal draw from two uniform ones
    task automatic gaussian(inout logic [63:0] state, output real value);
        real radius, angle;
        uniform(state, radius);
        uniform(state, angle);
        value = $sqrt(-2.0 * $ln(radius)) * $cos(6.283185307179586 * angle);
    endtask

endpackage
