`timescale 1ns / 1ps

module sar (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous, from outside
    input  logic       cmp,     // comparator: 1 = TIA output above the replica
    output logic [5:0] code,    // to the current DAC, b5 = MSB
    output logic       done,    // high once the code is found; held until rst_n falls
    output logic       en,      // comparator clock gate: high while calibrating
    output logic       range    // with done: the search ended at code 0 or 63, null not reached
);

    // Clock gates in a row: after done the clock stops at the first, and while rst_n is low it
    // reaches only the synchroniser. clk_search also passes while en is high, so that en falls at
    // the same edge as it would without the gates.
    logic rst_meta, rst_sync_n;
    logic clk_sync, clk_sync_en;
    logic clk_search, clk_search_en;

    // The search's gate opens on rst_meta, a clock ahead of rst_sync_n, so that the search's first
    // falling edge comes half a clock after rst_sync_n rises. The gate's latch takes rst_meta at
    // the same rising edge as the synchroniser's second register, so it has the same clock to
    // settle.
    assign clk_sync_en   = !done;
    assign clk_search_en = (rst_meta && !done) || en;

`ifdef SYNTHESIS
    // sg13g2_lgcp_1, which the platform lists as don't-use: instantiated here
    sg13g2_lgcp_1 u_gate_sync   (.CLK(clk),      .GATE(clk_sync_en),   .GCLK(clk_sync));
    sg13g2_lgcp_1 u_gate_search (.CLK(clk_sync), .GATE(clk_search_en), .GCLK(clk_search));
`else
    // latch and AND, for Icarus and Verilator
    logic clk_sync_en_q, clk_search_en_q;

    always_latch
        if (!clk) clk_sync_en_q = clk_sync_en;

    always_latch
        if (!clk_sync) clk_search_en_q = clk_search_en;

    assign clk_sync   = clk && clk_sync_en_q;
    assign clk_search = clk_sync && clk_search_en_q;
`endif

    // reset synchroniser: asynchronous assert, synchronous release
    always_ff @(posedge clk_sync or negedge rst_n)
        if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
        else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

    // search state, all at falling edges
    // A trial's code is set at a falling edge and strobed at the last rising edge before the
    // falling edge that takes cmp and sets the next code. Bits 5 and 4 settle a clock and a half,
    // bits 3 to 0 half a clock.
    typedef enum logic [1:0] {
        IDLE   = 2'd0,  // waiting for the first falling edge out of reset
        SETTLE = 2'd1,  // the next clk high only settles the code
        STROBE = 2'd2,  // the next clk high strobes; cmp is taken at the fall after it
        FOUND  = 2'd3   // done: code held
    } phase_t;

    phase_t     phase;
    logic [5:0] trial;    // one-hot: the bit under trial
    logic [5:0] decided;  // code with the bit under trial decided by cmp

    // the DAC sinks too much: clear the bit under trial
    assign decided = cmp ? code & ~trial : code;

    always_ff @(negedge clk_search or negedge rst_sync_n)
        if (!rst_sync_n) begin
            phase <= IDLE;
            trial <= 6'b0;
            code  <= 6'b0;
            done  <= 1'b0;
            range <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    phase <= SETTLE;
                    trial <= 6'b100000;
                    code  <= 6'b100000;
                end
                SETTLE: phase <= STROBE;
                STROBE: begin
                    code  <= decided | (trial >> 1);
                    trial <= trial >> 1;
                    if (trial[0]) begin
                        phase <= FOUND;
                        done  <= 1'b1;
                        range <= &decided || ~|decided;
                    end else if (trial[5]) begin
                        phase <= SETTLE;
                    end else begin
                        phase <= STROBE;
                    end
                end
                FOUND: ;
            endcase
        end

    // en changes only at falling edges and has no asynchronous clear, so a reset arriving
    // mid-search never cuts a strobe short: the comparator's gate (clk and en) sees it low
    // only while clk is low
    always_ff @(negedge clk_search)
        en <= rst_sync_n && (phase == SETTLE || (phase == STROBE && !trial[0]));

endmodule
