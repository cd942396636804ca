`timescale 1ns / 1ps

// The comparator's answer is valid only from TDEC after a strobe to THOLD after the next fall;
// at any other time cmp carries the opposite, so a capture at the wrong edge is caught.
module sar_tb;

    localparam real TCLK       = 100.0;  // 10 MHz
    localparam real MAX_CLOCKS = 10.5;   // rst_n rise to done
    localparam real TDEC       = 8.0;    // comparator decision after the strobe edge
    localparam real THOLD      = 2.0;    // answer kept past the capture fall
    localparam real TOBS       = 1.0;    // look at the outputs this long after an edge
    localparam int  HOLD_CLKS  = 6;      // clocks watched after done
    // Rising edges of clk from the rise of rst_n to done: two in the synchroniser, then two for
    // each of bits 5 and 4 and one for each of bits 3 to 0. The search clock passes all but the
    // first.
    localparam int  SEARCH_CLOCKS = 10;
    localparam int  GATED_CLOCKS  = 9;

    logic       clk = 1'b0;
    logic       rst_n;            // unknown until the bench drives it low at time 0
    wire        cmp;
    wire  [5:0] code;
    wire        done, en, range;

    sar dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .done(done), .en(en),
             .range(range));

    always #(TCLK / 2) clk = ~clk;

    int failures = 0;
    int ncases   = 0;
    string case_name = "power-up";

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0.1f ns: %s (code %b, done %b, en %b, range %b)",
                     case_name, $realtime, what, code, done, en, range);
        end
    endtask

    // behavioural front end
    int   thr = 0;            // target + comparator offset, in LSB
    logic in_window = 1'b0;   // the comparator's answer is valid
    logic free_run = 1'b0;    // after done: cmp toggles at random
    logic cmp_rand = 1'b0;
    wire  above = ($signed({2'b00, code}) > thr);   // the DAC sinks more than the dark current

    assign cmp = free_run ? cmp_rand : (in_window ? above : !above);

    always @(posedge clk)
        if (en === 1'b1) begin : strobe
            logic [5:0] code_at_edge;
            code_at_edge = code;          // the value before this edge's updates
            #(TDEC);
            if (code === code_at_edge) begin
                in_window = 1'b1;
                @(negedge clk);
                #(THOLD);
                in_window = 1'b0;
            end
        end

    // monitors
    realtime t_negedge = -1.0;
    realtime t_done    = -1.0;

    always @(negedge clk) t_negedge = $realtime;

    // code, done and range move only at falling edges, but for the asynchronous clear of reset
    always @(code or done or range)
        if (rst_n === 1'b1 && $realtime > 0)
            check($realtime == t_negedge,
                  "code, done or range moved away from a falling clock edge");

    always @(en)
        if ($realtime > 0) check(clk === 1'b0, "en changed while clk was high");

    always @(posedge done) t_done = $realtime;

    // range is low while searching and in reset
    always @(clk) begin
        #(TOBS);
        if (done !== 1'b1) check(range === 1'b0, "range high without done");
    end

    // The search's trace from the last rise of rst_n: every rising edge of clk with en, and every
    // new code.
    realtime    rise_times[$];
    logic       rise_en[$];
    realtime    code_times[$];
    logic [5:0] code_values[$];

    always @(posedge clk) begin
        rise_times.push_back($realtime);
        rise_en.push_back(en);
    end

    always @(code)
        if (rst_n === 1'b1) begin
            code_times.push_back($realtime);
            code_values.push_back(code);
        end

    always @(negedge done)
        if (rst_n === 1'b1) check(1'b0, "done fell while rst_n was high");

    // The clock gates. dut.clk_search clocks every register but the reset synchroniser's: no pulse
    // of it begins while done is high, nor while rst_n is low once en is low (the one pulse allowed
    // in reset ends a strobe under way, so that en falls at the same edge as without the gates;
    // en is unknown until the first pulse at power-up). dut.clk_sync clocks the synchroniser: no
    // pulse of it begins while done is high. Both pass whole pulses of clk only. Every gated
    // rising edge outside the search is counted and is a failure.
    int      clk_rises    = 0;
    int      search_rises = 0;
    int      gated_idle   = 0;        // gated rising edges outside the search
    realtime t_search_rise = -1.0;
    realtime t_sync_rise   = -1.0;

    always @(posedge clk) clk_rises++;

    always @(posedge dut.clk_search) begin
        search_rises++;
        t_search_rise = $realtime;
        check(clk === 1'b1, "search clock rose while clk was low");
        if (done === 1'b1 || (rst_n === 1'b0 && en === 1'b0)) begin
            gated_idle++;
            check(1'b0, done === 1'b1 ? "search clock rose after done"
                                      : "search clock rose in reset with en low");
        end
    end

    always @(negedge dut.clk_search)
        if ($realtime > 0)
            check(clk === 1'b0 && $realtime - t_search_rise == TCLK / 2,
                  "search clock pulse not a whole pulse of clk");

    always @(posedge dut.clk_sync) begin
        t_sync_rise = $realtime;
        check(clk === 1'b1, "synchroniser clock rose while clk was low");
        if (done === 1'b1) begin
            gated_idle++;
            check(1'b0, "synchroniser clock rose after done");
        end
    end

    always @(negedge dut.clk_sync)
        if ($realtime > 0)
            check(clk === 1'b0 && $realtime - t_sync_rise == TCLK / 2,
                  "synchroniser clock pulse not a whole pulse of clk");

    // procedures
    function automatic int clamp63(input int v);
        return v < 0 ? 0 : (v > 63 ? 63 : v);
    endfunction

    // Assert reset at 'phase' after a rising edge; the outputs clear at once (code, done) or at the
    // next fall (en), and stay clear. A reset while clk is low leaves en as it was over the next
    // rising edge, so a strobe under way is never cut short.
    task automatic enter_reset(input real phase);
        logic en_before;
        @(posedge clk);
        #(phase);
        en_before = en;
        rst_n = 1'b0;
        free_run = 1'b0;
        #(TOBS);
        check(code === 6'd0 && done === 1'b0 && range === 1'b0,
              "code, done and range not cleared at once by reset");
        @(posedge clk);
        check(en === (phase > TCLK / 2 ? en_before : 1'b0),
              "en not held to the first fall of clk after reset");
        @(posedge clk);
        #(TOBS);
        check(code === 6'd0 && done === 1'b0 && en === 1'b0 && range === 1'b0,
              "outputs not clear in reset");
    endtask

    // rising edges of clk in the trial of a bit: two where the code settles a whole clock before
    // its strobe, one where it settles half a clock
    function automatic int trial_clocks(input int bit_index);
        return bit_index >= 4 ? 2 : 1;
    endfunction

    // The trials in the trace: each bit's code in order, its rising edges of clk up to the next
    // code (or done), the last of them its strobe, with en high from the first strobe to the last.
    task automatic check_trials(input int thr_value, output string clocks);
        logic [5:0] trial_code[6];
        logic [5:0] final_code;
        realtime    t_start, t_end, t_strobe, t_first_strobe, settle;
        int         c, i, n, changes;

        c = 32;
        for (i = 5; i >= 0; i--) begin
            trial_code[i] = 6'(c);
            c = (c > thr_value ? c & ~(1 << i) : c) | (i > 0 ? 1 << (i - 1) : 0);
        end
        final_code = 6'(c);
        changes = final_code === trial_code[0] ? 6 : 7;

        clocks = "";
        if (code_values.size() != changes) begin
            check(1'b0, $sformatf("%0d codes during the search, expected %0d",
                                  code_values.size(), changes));
            return;
        end
        for (i = 5; i >= 0; i--)
            check(code_values[5 - i] === trial_code[i],
                  $sformatf("trial code of bit %0d is %0d, expected %0d", i, code_values[5 - i],
                            trial_code[i]));
        check(code_values[changes - 1] === final_code, "decision of bit 0");

        t_first_strobe = -1.0;
        for (i = 5; i >= 0; i--) begin
            t_start  = code_times[5 - i];
            t_end    = i > 0 ? code_times[6 - i] : t_done;
            t_strobe = -1.0;
            n = 0;
            foreach (rise_times[j])
                if (rise_times[j] > t_start && rise_times[j] < t_end) begin
                    n++;
                    t_strobe = rise_times[j];
                end
            settle = t_strobe - t_start;
            clocks = {clocks, $sformatf(" %0d", n)};
            check(n == trial_clocks(i), $sformatf("bit %0d took %0d clocks, expected %0d", i, n,
                                                  trial_clocks(i)));
            check(n > 0 && settle >= (trial_clocks(i) == 1 ? TCLK / 2 : TCLK),
                  $sformatf("code of bit %0d steady only %0.1f ns before its strobe", i, settle));
            if (t_first_strobe < 0) t_first_strobe = t_strobe;
        end

        // en from the first strobe through the last (t_strobe is bit 0's)
        foreach (rise_times[j])
            if (rise_times[j] >= t_first_strobe && rise_times[j] <= t_strobe)
                check(rise_en[j] === 1'b1,
                      $sformatf("en low at the rising edge at %0.1f ns", rise_times[j]));
    endtask

    // One calibration from a reset already asserted. abort_after > 0: reset again, in the middle
    // of the search, at abort_phase after the rising edge that follows abort_after rising edges
    // after the release, and return.
    task automatic calibrate(input int target, input int offset, input int tol, input real phase,
                             input int abort_after, input real abort_phase = 0.2 * TCLK);
        int c, edges, clk0, search0;
        bit range_expected;
        string clocks;
        realtime t_rise;
        thr = target + offset;
        t_done = -1.0;
        @(posedge clk);
        #(phase);
        rst_n = 1'b1;
        t_rise = $realtime;
        clk0 = clk_rises;
        search0 = search_rises;
        rise_times.delete();
        rise_en.delete();
        code_times.delete();
        code_values.delete();

        if (abort_after > 0) begin
            repeat (abort_after) @(posedge clk);
            // while clk is high en must wait for the fall; while it is low, en stays high over
            // the next strobe and the gated clock passes that pulse
            enter_reset(abort_phase);
            $display("%s: target %0d LSB, reset again %0d clocks after rst_n", case_name, target,
                     abort_after);
            return;
        end

        edges = 0;
        while (done !== 1'b1 && edges < 2 * SEARCH_CLOCKS) begin
            @(negedge clk);
            #(TOBS);
            edges++;
        end
        check(done === 1'b1, $sformatf("done not high %0d clocks after rst_n", edges));
        check(en === 1'b0, "en high after done");

        check_trials(thr, clocks);
        check(t_done >= t_rise && t_done - t_rise <= MAX_CLOCKS * TCLK,
              $sformatf("done later than %0.1f clocks after the rise of rst_n", MAX_CLOCKS));
        check(clk_rises - clk0 == SEARCH_CLOCKS && search_rises - search0 == GATED_CLOCKS,
              $sformatf("done after %0d clocks (%0d gated), expected %0d (%0d)", clk_rises - clk0,
                        search_rises - search0, SEARCH_CLOCKS, GATED_CLOCKS));
        if (tol == 0)
            check(code === 6'(clamp63(target)), $sformatf("code found %0d, expected %0d",
                  code, clamp63(target)));
        else
            check(int'(code) >= clamp63(target) - tol && int'(code) <= clamp63(target) + tol,
                  $sformatf("code found %0d, expected %0d within %0d LSB", code,
                  clamp63(target), tol));

        // a threshold of exactly 0 or 63 LSB looks to the search like one beyond that end
        range_expected = clamp63(thr) == 0 || clamp63(thr) == 63;
        check(range === range_expected, $sformatf("range %b, expected %b", range, range_expected));
        $display({"%s: target %0d LSB, offset %0d LSB, code %0d, range %b, done %0.2f clocks ",
                  "after rst_n, clocks per trial from bit 5:%s"},
                 case_name, target, offset, code, range, (t_done - t_rise) / TCLK, clocks);

        // done, range and the code hold, en stays low, whatever cmp does
        c = code;
        free_run = 1'b1;
        repeat (HOLD_CLKS) begin
            @(negedge clk);
            cmp_rand = ~cmp_rand;
            @(posedge clk);
            cmp_rand = draw(0, 1);
            #(TOBS);
            check(code === 6'(c) && done === 1'b1 && en === 1'b0 && range === range_expected,
                  "code, done or range not held after done");
        end
    endtask

    // cases
    // targets: both ends, just beyond them, far beyond them, every bit boundary of the MSB, then a
    // fixed-seed draw over and beyond the range
    int fixed_targets[] = '{0, 63, -1, 64, -40, 120, 1, 62, 31, 32, 21, 42};
    int seed = 20240611;

    // fixed-seed draws
    function automatic int draw(input int lo, input int hi);
        int unsigned r;
        r = $random(seed);
        return lo + int'(r % (hi - lo + 1));
    endfunction

    initial begin
        int i, target, offset;
        real phase;
        rst_n = 1'b0;

        repeat (3) @(posedge clk);
        #(TOBS);
        check(code === 6'd0 && done === 1'b0 && en === 1'b0, "outputs not clear in reset at power-up");

        foreach (fixed_targets[j]) begin
            ncases++;
            case_name = $sformatf("case %0d", ncases);
            phase = 2.0 + draw(0, 96);
            calibrate(fixed_targets[j], 0, 0, phase, 0);
            enter_reset(2.0 + draw(0, 96));
        end

        for (i = 0; i < 16; i++) begin
            ncases++;
            case_name = $sformatf("case %0d", ncases);
            target = draw(0, 79) - 8;
            phase = 2.0 + draw(0, 96);
            calibrate(target, 0, 0, phase, 0);
            enter_reset(2.0 + draw(0, 96));
        end

        // a comparator offset of one LSB either way: within one LSB
        for (i = 0; i < 4; i++) begin
            ncases++;
            case_name = $sformatf("case %0d (offset)", ncases);
            offset = (i % 2 == 0) ? 1 : -1;
            target = (i < 2) ? draw(1, 62) : (i == 2 ? 63 : 0);
            calibrate(target, offset, 1, 2.0 + draw(0, 96), 0);
            enter_reset(2.0 + draw(0, 96));
        end

        // a reset in the middle of a search, then a full calibration
        ncases++;
        case_name = $sformatf("case %0d (reset mid-search)", ncases);
        calibrate(45, 0, 0, 37.0, 8);
        ncases++;
        case_name = $sformatf("case %0d (after the aborted search)", ncases);
        calibrate(45, 0, 0, 61.0, 0);
        enter_reset(10.0);

        // the slowest release: rst_n rises just after a rising edge
        ncases++;
        case_name = $sformatf("case %0d (late release)", ncases);
        calibrate(17, 0, 0, 0.5, 0);
        enter_reset(10.0);

        // a reset while clk is low and en high, in the middle of a search: en stays high over
        // the next strobe, which the gated clock passes; then a full calibration
        ncases++;
        case_name = $sformatf("case %0d (reset mid-search, clk low)", ncases);
        calibrate(45, 0, 0, 37.0, 8, 0.7 * TCLK);
        ncases++;
        case_name = $sformatf("case %0d (after the aborted search)", ncases);
        calibrate(26, 0, 0, 61.0, 0);

        $display("%0d cases run", ncases);
        $display("%0d rising edges of the search clock; %0d gated rising edges outside the search",
                 search_rises, gated_idle);
        $display("failures = %0d", failures);
        $finish;
    end

    // a bench that hangs is a failure
    initial begin
        #(2_000_000.0);
        $display("FAIL bench timed out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
