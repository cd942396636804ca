// poplar-sense: behavioural model of the analog top
// OpenVAF takes continuous time only, so the bits and the comparator are smooth functions and
// clk and en are not used.

`include "constants.vams"
`include "disciplines.vams"

module poplar_model(vdd, vss, in, out, ref, clk, en, b0, b1, b2, b3, b4, b5, cmp);
    inout vdd, vss, in, out, ref, clk, en, b0, b1, b2, b3, b4, b5, cmp;
    electrical vdd, vss, in, out, ref, clk, en, b0, b1, b2, b3, b4, b5, cmp;
    electrical rest, x1, x2;
    branch (rest, vdd) sense;

    // transimpedance and its pole pair: natural frequency f0, quality factor q
    parameter real zt = 13e3 from (0:inf);
    parameter real f0 = 18e6 from (0:inf);
    parameter real q = 0.7 from (0:inf);

    // input: vf below vdd, rin at low frequency. Above 1/(2 pi tin) the node is held still, so the
    // photodiode's capacitance adds no pole of its own: the fitted pair already holds it.
    parameter real vf = 0.2;
    parameter real rin = 2e3 from (0:inf);
    parameter real tin = 1e-6 from (0:inf);
    parameter real inoise = 2e-12 from [0:inf);

    // levels against vdd and ref
    parameter real vrep = 0.2;
    parameter real vos = 0.0;
    parameter real rout = 10 from (0:inf);

    // dac: pedestal from vdd into in, binary sinks from in
    parameter real ipedestal = 2.5e-6;
    parameter real ilsb = 150e-9;
    parameter real bit_width = 0.05 from (0:inf);

    // comparator: cmp high while out is above ref
    parameter real cmp_offset = 0.0;
    parameter real cmp_width = 0.2e-3 from (0:inf);
    parameter real rcmp = 1e3 from (0:inf);

    real supply, inet, code, level_ref, level_out;

    analog function real bit_level;
        input vbit, vsupply, width;
        real vbit, vsupply, width;
        begin
            bit_level = 0.5 * (1.0 + tanh((vbit / vsupply - 0.5) / width));
        end
    endfunction

    analog begin
        supply = max(V(vdd, vss), 1e-3);

        // input node
        V(sense) <+ -vf;
        I(in, rest) <+ V(in, rest) / rin + ddt(V(in, rest) * tin / rin);
        I(vdd, in) <+ white_noise(inoise * inoise, "input");
        inet = I(sense);

        // dac
        code = bit_level(V(b0, vss), supply, bit_width)
             + 2.0 * bit_level(V(b1, vss), supply, bit_width)
             + 4.0 * bit_level(V(b2, vss), supply, bit_width)
             + 8.0 * bit_level(V(b3, vss), supply, bit_width)
             + 16.0 * bit_level(V(b4, vss), supply, bit_width)
             + 32.0 * bit_level(V(b5, vss), supply, bit_width);
        I(vdd, in) <+ ipedestal;
        I(in, vss) <+ ilsb * code;

        // pole pair: x2 (1 + s / (w0 q) + s^2 / w0^2) = zt inet, x1 = s x2 / w0
        I(x1) <+ V(x1) - ddt(V(x2)) / (`M_TWO_PI * f0);
        I(x2) <+ V(x2) + V(x1) / q + ddt(V(x1)) / (`M_TWO_PI * f0) - zt * inet;

        // outputs
        level_ref = V(vdd, vss) - vrep;
        level_out = level_ref + vos - V(x2);
        I(ref, vss) <+ (V(ref, vss) - level_ref) / rout;
        I(out, vss) <+ (V(out, vss) - level_out) / rout;

        // comparator
        I(cmp, vss) <+ (V(cmp, vss) - supply * 0.5 * (1.0 + tanh((V(out, ref) - cmp_offset) / cmp_width))) / rcmp;
    end
endmodule
