// poplar-sense: behavioural model of the analog top
// OpenVAF takes continuous time only, so the bits and the comparator are smooth functions and
// clk and en are not used.

`include "constants.vams"
`include "disciplines.vams"

module poplar_model(vdd, vss, in, out, ref, clk, en, b0, b1, b2, b3, b4, b5, cmp);
    inout vdd, vss, in, out, ref, clk, en, b0, b1, b2, b3, b4, b5, cmp;
    electrical vdd, vss, in, out, ref, clk, en, b0, b1, b2, b3, b4, b5, cmp;
    electrical well;

    // stage: body transconductance from in to out, lagging by tau, and the output's own resistance
    parameter real gmb = 1e-3 from (0:inf);
    parameter real tau = 0.3e-9 from [0:inf);
    parameter real ro = 10e3 from (0:inf);
    parameter real ibranch = 250e-6 from (0:inf);
    parameter real vknee = 0.08 from (0:inf);

    // overload clamp: from in to out once out falls vclamp below vdd
    parameter real vclamp = 0.85 from (0:inf);
    parameter real gclamp = 1e-3 from [0:inf);
    parameter real clamp_width = 0.03 from (0:inf);

    // feedback, and the capacitance of each node less the photodiode and the load
    parameter real rf = 14e3 from (0:inf);
    parameter real cf = 0.15e-12 from [0:inf);
    parameter real cin = 1.5e-12 from [0:inf);
    parameter real co = 0.5e-12 from [0:inf);

    // levels: in and out rest vf below vdd with no net input current, ref sits vrep below vdd
    parameter real vf = 0.2;
    parameter real vrep = 0.2;
    parameter real ioffset = 0.0;
    parameter real rref = 10 from (0:inf);

    // noise: input current, white with a flicker corner, and the stage's voltage noise at in
    parameter real inoise = 2e-12 from [0:inf);
    parameter real icorner = 0.0 from [0:inf);
    parameter real enoise = 0.0 from [0:inf);

    // dac: pedestal from vdd into in, binary sinks from in
    parameter real ipedestal = 2.5e-6;
    parameter real ilsb = 150e-9;
    parameter real bit_width = 0.05 from (0:inf);

    // comparator: cmp high while out is above ref
    parameter real cmp_offset = 0.0;
    parameter real cmp_width = 0.2e-3 from (0:inf);
    parameter real rcmp = 1e3 from (0:inf);

    real supply, rest, vbody, stack, floor_rest, gline, load, clamp, code;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0.0)
                softplus = x + ln(1.0 + exp(-x));
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    analog function real bit_level;
        input vbit, vsupply, width;
        real vbit, vsupply, width;
        begin
            bit_level = 0.5 * (1.0 + tanh((vbit / vsupply - 0.5) / width));
        end
    endfunction

    analog begin
        supply = max(V(vdd, vss), 1e-3);
        rest = supply - vf;

        // node in
        I(in, vdd) <+ ddt(cin * V(in, vdd));
        I(vdd, in) <+ ioffset;
        I(vdd, in) <+ white_noise(inoise * inoise, "input");
        I(vdd, in) <+ flicker_noise(inoise * inoise * icorner, 1.0, "input_flicker");

        // the wells' swing, seen by the channel after tau (the node between MA and MB)
        vbody = V(in, vss) - rest;
        I(well) <+ V(well) - vbody;
        I(well) <+ ddt(tau * V(well));
        I(well) <+ white_noise(enoise * enoise, "stage");

        // node out: the stack sources ibranch less gmb times the wells' rise and never sinks; the
        // load sinks ibranch plus the output conductance, and falls to zero as out reaches vss,
        // which limits the swing. ibranch must exceed rest / ro.
        stack = 0.05 * ibranch * softplus((ibranch - gmb * V(well)) / (0.05 * ibranch));

        // The floor's own slope at rest is taken off the load's line, so the output conductance at
        // rest is 1/ro whatever ibranch and vknee are. vknee must stay well under rest for the line
        // to keep a positive slope.
        floor_rest = 1.0 - exp(-rest / vknee);
        gline = 1.0 / ro - ibranch * exp(-rest / vknee) / (vknee * floor_rest);
        // below vss the load keeps its slope at vss, so that every level has one solution
        if (V(out, vss) > 0.0)
            load = (ibranch + (V(out, vss) - rest) * gline) * (1.0 - exp(-V(out, vss) / vknee));
        else
            load = (ibranch - rest * gline) * V(out, vss) / vknee;
        load = load / floor_rest;

        I(vdd, out) <+ stack;
        I(out, vss) <+ load;
        I(out, vss) <+ ddt(co * V(out, vss));

        // overload clamp
        clamp = gclamp * clamp_width * softplus((supply - vclamp - V(out, vss)) / clamp_width);
        I(in, out) <+ clamp;

        // feedback
        I(in, out) <+ V(in, out) / rf + ddt(cf * V(in, out));

        // dac
        code = bit_level(V(b0, vss), supply, bit_width)
             + 2.0 * bit_level(V(b1, vss), supply, bit_width)
             + 4.0 * bit_level(V(b2, vss), supply, bit_width)
             + 8.0 * bit_level(V(b3, vss), supply, bit_width)
             + 16.0 * bit_level(V(b4, vss), supply, bit_width)
             + 32.0 * bit_level(V(b5, vss), supply, bit_width);
        I(vdd, in) <+ ipedestal;
        I(in, vss) <+ ilsb * code;

        // reference output
        I(ref, vss) <+ (V(ref, vss) - (supply - vrep)) / rref;

        // comparator
        I(cmp, vss) <+ (V(cmp, vss) - supply * 0.5 * (1.0 + tanh((V(out, ref) - cmp_offset) / cmp_width))) / rcmp;
    end
endmodule
