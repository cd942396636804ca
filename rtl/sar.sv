`timescale 1ns / 1ps

module sar (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous, from outside
    input  logic       cmp,     // comparator: 1 = TIA output above the replica
    output logic [5:0] code,    // to the current DAC, b5 = MSB
    output logic       done,    // high once the code is found; held until rst_n falls
    output logic       en       // comparator clock gate: high while calibrating
);

    // reset synchroniser: asynchronous assert, synchronous release
    logic rst_meta, rst_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
        else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

    // search state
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

    // falling-edge registers
    // cmp is taken only at the fall that ends a strobe (phase DECIDE during that clk high).
    always_ff @(negedge clk or negedge rst_sync_n)
        if (!rst_sync_n)           cmp_q <= 1'b0;
        else if (phase == DECIDE)  cmp_q <= cmp;

    // en changes only at falling edges and has no asynchronous clear, so a reset arriving
    // mid-search never cuts a strobe short: the comparator's gate (clk and en) sees it low
    // only while clk is low
    always_ff @(negedge clk)
        en <= rst_sync_n && (phase == STROBE || (phase == DECIDE && !trial[0]));

endmodule
