// poplar-sense: calibration logic.
//
// A 6-bit successive-approximation search that sets the current DAC so that the TIA output
// meets the replica level (poplar-sense architecture, "Blocks: one file each").
//
// Timing of one trial (two clocks a bit), counted in rising clock edges:
//   edge k        code changes: the earlier bit decided, the bit under trial set
//   edge k+1      the comparator strobes (clk high is its evaluate phase, gated by en)
//   fall after    cmp is taken (the comparator's SR latch holds it through clk low)
//   edge k+2      = edge k of the next trial
// cmp = 1: the TIA output is above the replica, so the DAC sinks too much: clear the bit.
// cmp = 0: keep it.
//
// From the rise of rst_n: up to one clock to the first edge, two edges in the reset
// synchroniser, the first code at the next edge, then 6 trials of 2 clocks: done rises
// at most 15 clocks after rst_n (1.5 us at 10 MHz), within the 17-clock budget.
//
// en comes from a falling-edge register with no asynchronous clear, so it changes only while
// clk is low, also when a reset arrives mid-search: the comparator's clock gate (clk AND en)
// never cuts a strobe short. In reset it clears at the first falling edge. en stays high
// through the whole search, so the comparator also strobes at the edges where the code moves;
// those answers are never taken.

`timescale 1ns / 1ps

module sar (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous, from outside
    input  logic       cmp,     // comparator: 1 = TIA output above the replica
    output logic [5:0] code,    // to the current DAC, b5 = MSB
    output logic       done,    // high once the code is found; held until rst_n falls
    output logic       en       // comparator clock gate: high while calibrating
);

    // ---- reset synchroniser: asynchronous assert, synchronous release -------------------
    logic rst_meta, rst_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
        else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

    // ---- search state --------------------------------------------------------------------
    typedef enum logic [1:0] {
        IDLE   = 2'd0,  // waiting for the first edge out of reset
        STROBE = 2'd1,  // code under trial is out; the next rising edge strobes
        DECIDE = 2'd2,  // strobe done, cmp taken at the fall; the next rising edge decides
        FOUND  = 2'd3   // done: code held
    } phase_t;

    phase_t     phase;
    logic [5:0] trial;  // one-hot: the bit under trial
    logic       cmp_q;  // cmp taken at the falling edge after the strobe

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            phase <= IDLE;
            trial <= 6'b0;
            code  <= 6'b0;
            done  <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin                          // first trial: MSB
                    phase <= STROBE;
                    trial <= 6'b100000;
                    code  <= 6'b100000;
                end
                STROBE: phase <= DECIDE;             // comparator evaluates in this clk high
                DECIDE: begin                        // decide the bit, set the next one
                    code  <= (cmp_q ? code & ~trial : code) | (trial >> 1);
                    trial <= trial >> 1;
                    if (trial[0]) begin              // LSB decided: finished
                        phase <= FOUND;
                        done  <= 1'b1;
                    end else begin
                        phase <= STROBE;
                    end
                end
                FOUND: ;                             // hold code and done until reset
            endcase
        end

    // ---- falling-edge registers ------------------------------------------------------------
    // cmp is taken only at the fall that ends a strobe (phase DECIDE during that clk high).
    always_ff @(negedge clk or negedge rst_sync_n)
        if (!rst_sync_n)           cmp_q <= 1'b0;
        else if (phase == DECIDE)  cmp_q <= cmp;

    // en: high from the fall after the first code until the fall after the last strobe.
    always_ff @(negedge clk)
        en <= rst_sync_n && (phase == STROBE || (phase == DECIDE && !trial[0]));

endmodule
