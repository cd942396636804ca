`timescale 1ns / 1ps

module sar_reset_tb;

    localparam int CYCLES = 400;   // clock cycles in reset
    localparam int SKIP   = 2;     // rising edges allowed before the outputs must be known

    logic       clk;               // unknown until the clock starts
    logic       rst_n = 1'b0;
    logic       cmp;
    wire  [5:0] code;
    wire        done, en, range;

    sar dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .done(done), .en(en),
             .range(range));

    int seed = 77031;
    int unknown = 0;
    int looks = 0;
    int rises = 0;
    int search_edges = 0;          // edges of the search clock once the outputs must be known

    // In reset the clock reaches the synchroniser only: the search clock (dut.clk_search, every
    // other register's) may pass the one pulse that clears en at power-up, then no edge at all.
    always @(dut.clk_search)
        if (rises >= SKIP) search_edges++;

    function automatic int draw(input int lo, input int hi);
        int unsigned r;
        r = $random(seed);
        return lo + int'(r % (hi - lo + 1));
    endfunction

    task automatic look();
        logic [8:0] v;
        v = {code, done, en, range};
        looks++;
        for (int b = 0; b < 9; b++)
            if (v[b] !== 1'b0 && v[b] !== 1'b1) unknown++;
    endtask

    // cmp: 0, 1, x or z, changed at random times, unrelated to the clock
    initial begin
        cmp = 1'bx;
        forever begin
            #(draw(3, 170));
            case (draw(0, 3))
                0: cmp = 1'b0;
                1: cmp = 1'b1;
                2: cmp = 1'bx;
                default: cmp = 1'bz;
            endcase
        end
    end

    // clock: random high and low times (20 to 80 ns), first edge at a random time
    initial begin
        real t_low, t_high;
        #(draw(1, 60));
        clk = 1'b0;
        repeat (CYCLES) begin
            t_low  = draw(20, 80);
            t_high = draw(20, 80);
            #(t_low - 0.02)  if (rises >= SKIP) look();   // just before the rise
            #0.01            clk = 1'b1;
            rises++;
            #0.01            if (rises > SKIP) look();    // just after the rise
            #(t_high - 0.02) if (rises > SKIP) look();    // just before the fall
            #0.01            clk = 1'b0;
            #0.01            if (rises > SKIP) look();    // just after the fall
        end
        if (rst_n !== 1'b0 || looks == 0) unknown++;   // the test itself went wrong
        $display("%0d looks at 9 output bits over %0d clock cycles in reset", looks, CYCLES);
        $display("%0d edges of the search clock in reset from rising edge %0d on", search_edges,
                 SKIP);
        $display("unknown_after_reset = %0d", unknown);
        $display("failures = %0d", search_edges);
        $finish;
    end

endmodule
