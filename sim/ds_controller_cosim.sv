// ds_controller in 32-bit ports for ngspice's d_cosim.
// ngspice's Icarus shim passes only the lowest 32 bits of a port, so no port is wider than that.
// Ports follow in declaration order and each is listed highest bit first on the XSPICE side.

`timescale 1ns / 1ps

module ds_controller_cosim (
    input  logic [31:0] pins_in,
    output logic [31:0] units_high,
    output logic [31:0] units_low,
    output logic [31:0] elements_high,
    output logic [31:0] elements_low,
    output logic [31:0] codes
);

    logic [63:0] t, e;
    logic [2:0] d;
    logic [17:0] sum;
    logic done, clip;

    // pins_in: 7 spare, READY CLK EN RANGE QUICK K[9:0] ADC_CODE[9:0]
    ds_controller controller (
        .CLK(pins_in[23]), .EN(pins_in[22]), .READY(pins_in[24]), .RANGE(pins_in[21]),
        .QUICK(pins_in[20]), .K(pins_in[19:10]), .ADC_CODE(pins_in[9:0]),
        .T(t), .E(e), .D(d), .SUM(sum), .DONE(done), .CLIP(clip)
    );

    assign units_high = t[63:32];
    assign units_low = t[31:0];
    assign elements_high = e[63:32];
    assign elements_low = e[31:0];
    assign codes = {9'b0, d, sum, done, clip};

endmodule
