// poplar-sense: behavioural model of the analog top
// OpenVAF takes continuous time only, so the bits and the comparator are smooth functions and
// clk and en are not used.

`include "constants.vams"
`include "disciplines.vams"

module poplar_model(vdd, vss, in, out, ref, clk, en, b0, b1, b2, b3, b4, b5, cmp);
    inout vdd, vss, in, out, ref, clk, en, b0, b1, b2, b3, b4, b5, cmp;
    electrical vdd, vss, in, out, ref, clk, en, b0, b1, b2, b3, b4, b5, cmp;
    electrical well, lag, common, copy_mid, copy, ref_mid;

    // stage: body transconductance from in to out, lagging by tau, and the output's own resistance
    parameter real gmb = 1e-3 from (0:inf);
    parameter real tau = 0.3e-9 from [0:inf);
    parameter real ro = 10e3 from (0:inf);
    parameter real ibranch = 250e-6 from (0:inf);
    parameter real vknee = 0.08 from (0:inf);

    // slow pair: the bias lines, kicked through the overlaps at out, recover over tslow. Until
    // then out sees gslow more conductance than at DC
    parameter real gslow = 0.0 from [0:inf);
    parameter real tslow = 0.4e-6 from (0:inf);

    // overload clamp: from in to out once out falls vclamp below vdd
    parameter real vclamp = 0.85 from (0:inf);
    parameter real gclamp = 1e-3 from [0:inf);
    parameter real clamp_width = 0.03 from (0:inf);

    // feedback, and the capacitance of each node less the photodiode and the load
    parameter real rf = 14e3 from (0:inf);
    parameter real cf = 0.15e-12 from [0:inf);
    parameter real cin = 1.5e-12 from [0:inf);
    parameter real co = 0.5e-12 from [0:inf);

    // The stage's values at two levels of light, mid and top, taken at the wells' rise above
    // rest, out's fall below rest and in - out there. Between rest and mid and between mid and
    // top each value follows a line in its own level, and beyond top it holds.
    parameter real well_mid = 10e-3 from (0:inf);
    parameter real well_top = 30e-3 from (0:inf);
    parameter real fall_mid = 0.12 from (0:inf);
    parameter real fall_top = 0.36 from (0:inf);
    parameter real span_mid = 0.14 from (0:inf);
    parameter real span_top = 0.42 from (0:inf);
    parameter real gmb_mid = gmb from (0:inf);
    parameter real gmb_top = gmb from (0:inf);
    parameter real ro_mid = ro from (0:inf);
    parameter real ro_top = ro from (0:inf);
    parameter real cin_mid = cin from [0:inf);
    parameter real cin_top = cin from [0:inf);
    parameter real co_mid = co from [0:inf);
    parameter real co_top = co from [0:inf);
    parameter real cf_mid = cf from [0:inf);
    parameter real cf_top = cf from [0:inf);
    parameter real rf_mid = rf from (0:inf);
    parameter real rf_top = rf from (0:inf);

    // levels: in and out rest vf below vdd with no net input current, ref sits vrep below vdd
    parameter real vf = 0.2;
    parameter real vrep = 0.2;
    parameter real ioffset = 0.0;

    // supply current beside the stack: replica, bias, comparator
    parameter real isupply = 0.0;

    // reference output: the replica's loop as rref and lref in series, beside cref to vdd, and the
    // noise of the lines that the replica shares with the stage, which reaches out and ref alike
    parameter real rref = 10 from (0:inf);
    parameter real lref = 0.0 from [0:inf);
    parameter real cref = 0.0 from [0:inf);
    parameter real vcommon = 0.0 from [0:inf);
    parameter real common_corner = 0.0 from [0:inf);
    parameter real common_exponent = 1.0 from (0:inf);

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

    real supply, rest, vbody, fall, stack, floor_rest, slope_rest, line, load, clamp, code;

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

    // area under a value that is p0 up to 0, then linear through (x1, p1) and (x2, p2), then p2
    analog function real ramp_area;
        input x, x1, x2, p0, p1, p2;
        real x, x1, x2, p0, p1, p2;
        real a1;
        begin
            a1 = 0.5 * (p0 + p1) * x1;
            if (x <= 0.0)
                ramp_area = p0 * x;
            else if (x <= x1)
                ramp_area = p0 * x + 0.5 * (p1 - p0) * x * x / x1;
            else if (x <= x2)
                ramp_area = a1 + p1 * (x - x1) + 0.5 * (p2 - p1) * (x - x1) * (x - x1) / (x2 - x1);
            else
                ramp_area = a1 + 0.5 * (p1 + p2) * (x2 - x1) + p2 * (x - x2);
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
        vbody = V(in, vss) - rest;
        fall = rest - V(out, vss);

        // node in
        I(in, vdd) <+ ddt(ramp_area(vbody, well_mid, well_top, cin, cin_mid, cin_top));
        I(vdd, in) <+ ioffset;
        I(vdd, in) <+ white_noise(inoise * inoise, "input");
        I(vdd, in) <+ flicker_noise(inoise * inoise * icorner, 1.0, "input_flicker");

        // the wells' swing, seen by the channel after tau (the node between MA and MB)
        I(well) <+ V(well) - vbody;
        I(well) <+ ddt(tau * V(well));
        I(well) <+ white_noise(enoise * enoise, "stage");

        // node out: the stack sources ibranch less the wells' pull and never sinks; the load sinks
        // ibranch plus the output conductance, and falls to zero as out reaches vss, which limits
        // the swing. The load's line must stay above zero down to vss.
        stack = ibranch - ramp_area(V(well), well_mid, well_top, gmb, gmb_mid, gmb_top);
        stack = 0.05 * ibranch * softplus(stack / (0.05 * ibranch));

        // The floor's own slope at rest is taken off the load's line, so the output conductance at
        // rest is 1/ro whatever ibranch and vknee are. vknee must stay well under rest for the line
        // to keep a positive slope.
        floor_rest = 1.0 - exp(-rest / vknee);
        slope_rest = ibranch * exp(-rest / vknee) / (vknee * floor_rest);
        line = ibranch - ramp_area(fall, fall_mid, fall_top, 1.0 / ro, 1.0 / ro_mid, 1.0 / ro_top)
             - (V(out, vss) - rest) * slope_rest;
        // below vss the load keeps its slope at vss, so that every level has one solution
        if (V(out, vss) > 0.0)
            load = line * (1.0 - exp(-V(out, vss) / vknee));
        else
            load = (ibranch - ramp_area(rest, fall_mid, fall_top, 1.0 / ro, 1.0 / ro_mid, 1.0 / ro_top)
                   + rest * slope_rest) * V(out, vss) / vknee;
        load = load / floor_rest;

        I(vdd, out) <+ stack;
        I(out, vss) <+ load;
        I(out, vss) <+ ddt(-ramp_area(fall, fall_mid, fall_top, co, co_mid, co_top));

        // slow pair
        I(lag) <+ V(lag) - V(out, vss);
        I(lag) <+ ddt(tslow * V(lag));
        I(out, vss) <+ gslow * (V(out, vss) - V(lag));

        // overload clamp
        clamp = gclamp * clamp_width * softplus((supply - vclamp - V(out, vss)) / clamp_width);
        I(in, out) <+ clamp;

        // feedback
        I(in, out) <+ ramp_area(V(in, out), span_mid, span_top, 1.0 / rf, 1.0 / rf_mid, 1.0 / rf_top);
        I(in, out) <+ ddt(ramp_area(V(in, out), span_mid, span_top, cf, cf_mid, cf_top));

        // dac
        code = bit_level(V(b0, vss), supply, bit_width)
             + 2.0 * bit_level(V(b1, vss), supply, bit_width)
             + 4.0 * bit_level(V(b2, vss), supply, bit_width)
             + 8.0 * bit_level(V(b3, vss), supply, bit_width)
             + 16.0 * bit_level(V(b4, vss), supply, bit_width)
             + 32.0 * bit_level(V(b5, vss), supply, bit_width);
        I(vdd, in) <+ ipedestal;
        I(in, vss) <+ ilsb * code;

        // supply current of the other blocks
        I(vdd, vss) <+ isupply;

        // The shared lines' noise is a voltage on node common. It reaches ref through the replica's
        // loop, and out through a copy of that loop and a current of (gmb + 1/ro) times it, which
        // is what holds out open at DC, so that out - ref carries little of it. The copy runs at
        // 1 MOhm so that it does not load node common.
        I(common, vss) <+ V(common, vss);
        I(common, vss) <+ white_noise(vcommon * vcommon, "common");
        I(common, vss) <+ flicker_noise(vcommon * vcommon * pow(common_corner, common_exponent),
                                        common_exponent, "common_flicker");
        I(common, copy_mid) <+ V(common, copy_mid) / 1e6;
        V(copy_mid, copy) <+ 1e6 / rref * lref * ddt(I(copy_mid, copy));
        I(copy, vss) <+ ddt(rref * cref / 1e6 * V(copy, vss));
        I(vdd, out) <+ (gmb + 1.0 / ro) * V(copy, vss);

        // reference output
        I(ref_mid, vss) <+ (V(ref_mid, vss) - (supply - vrep) - V(common, vss)) / rref;
        V(ref, ref_mid) <+ lref * ddt(I(ref, ref_mid));
        I(ref, vdd) <+ ddt(cref * V(ref, vdd));

        // comparator
        I(cmp, vss) <+ (V(cmp, vss) - supply * 0.5 * (1.0 + tanh((V(out, ref) - cmp_offset) / cmp_width))) / rcmp;
    end
endmodule
