`timescale 1ns / 1ps

// vlnggen orders a module's ports by itself, so d_cosim gets one input vector and one output
// vector, mapped from the leftmost bit down
module sar_cosim (
    input  logic [2:0] dig_in,   // {clk, rst_n, cmp}
    output logic [8:0] dig_out   // {code[5:0], done, en, range}
);

    logic [5:0] code;
    logic       done, en, range;

    sar u_sar (
        .clk  (dig_in[2]),
        .rst_n(dig_in[1]),
        .cmp  (dig_in[0]),
        .code (code),
        .done (done),
        .en   (en),
        .range(range)
    );

    assign dig_out = {code, done, en, range};

endmodule
