// poplar-sense: the calibration logic as seen by ngspice's d_cosim (Verilator library).
//
// vlnggen orders the ports of the top module by itself, so the wrapper has one input vector
// and one output vector. d_cosim maps the bridges' digital nodes onto each vector from its
// leftmost bit down:
//   A... [clk rst_n cmp] [b5 b4 b3 b2 b1 b0 done en] ...
`timescale 1ns / 1ps

module sar_cosim (
    input  logic [2:0] dig_in,   // {clk, rst_n, cmp}
    output logic [7:0] dig_out   // {code[5:0], done, en}
);

    logic [5:0] code;
    logic       done, en;

    sar u_sar (
        .clk  (dig_in[2]),
        .rst_n(dig_in[1]),
        .cmp  (dig_in[0]),
        .code (code),
        .done (done),
        .en   (en)
    );

    assign dig_out = {code, done, en};

endmodule
