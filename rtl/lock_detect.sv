// =============================================================================
// lock_detect.sv  lock from the trim code, loss of lock from the far arbiter
// =============================================================================

`timescale 1ns / 1ps

module lock_detect
    import synth_pkg::*;
(
    input  logic                 clk_ref,
    input  logic                 reset_n,
    input  logic                 enable,
    input  logic                 early,
    input  logic                 far,
    input  logic [TRIM_BITS-1:0] trim,
    input  logic                 vtune_low,
    input  logic                 vtune_high,
    output logic                 in_lock,
    output logic                 lost,
    output logic                 railed
);

    localparam int HOLD       = LOCK_HOLD_BLOCKS;
    localparam int BLOCK_BITS = $clog2(TRIM_BLOCK);
    localparam int RUN_BITS   = $clog2(LOCK_RUN + 1);
    localparam int LOSS_BITS  = $clog2(LOSS_CYCLES + 1);
    localparam int FILL_BITS  = $clog2(HOLD);

    logic [BLOCK_BITS-1:0] cycle;
    logic [RUN_BITS-1:0]   run;
    logic [LOSS_BITS-1:0]  far_run;
    logic [FILL_BITS-1:0]  filled;
    logic                  last;
    logic                  change;
    logic                  long_run;
    logic                  block_end;

    assign change    = early != last;
    assign long_run  = run == RUN_BITS'(LOCK_RUN);
    assign block_end = cycle == BLOCK_BITS'(TRIM_BLOCK - 1);
    assign railed    = vtune_low | vtune_high;
    assign lost      = far_run == LOSS_BITS'(LOSS_CYCLES);

    // ------------------------------------------------------------------------
    // run length of one sign
    // ------------------------------------------------------------------------

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            last <= 1'b0;
            run  <= '0;
        end else if (!enable) begin
            last <= early;
            run  <= '0;
        end else begin
            last <= early;
            if (change)         run <= RUN_BITS'(1);
            else if (!long_run) run <= run + RUN_BITS'(1);
        end

    // ------------------------------------------------------------------------
    // far flag held
    // ------------------------------------------------------------------------

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n)                 far_run <= '0;
        else if (!enable || !far)     far_run <= '0;
        else if (!lost)               far_run <= far_run + LOSS_BITS'(1);

    // ------------------------------------------------------------------------
    // trim code and flags of each block
    // ------------------------------------------------------------------------

    // The counter starts with the balance trim's, so its blocks end on the
    // edges where the trim steps, and the trim holds one code a block.
    logic [TRIM_BITS-1:0] least;
    logic [TRIM_BITS-1:0] most;
    logic                 flagged;
    logic [TRIM_BITS-1:0] least_now;
    logic [TRIM_BITS-1:0] most_now;
    logic                 flagged_now;

    assign least_now   = cycle == '0 || trim < least ? trim : least;
    assign most_now    = cycle == '0 || trim > most ? trim : most;
    assign flagged_now = (cycle != '0 && flagged) || long_run || railed;

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            cycle   <= '0;
            least   <= '0;
            most    <= '0;
            flagged <= 1'b0;
        end else if (!enable) begin
            cycle   <= '0;
            least   <= '0;
            most    <= '0;
            flagged <= 1'b0;
        end else begin
            cycle   <= cycle + BLOCK_BITS'(1);
            least   <= least_now;
            most    <= most_now;
            flagged <= flagged_now;
        end

    // ------------------------------------------------------------------------
    // last blocks
    // ------------------------------------------------------------------------

    // The block that ends now is judged with the HOLD - 1 kept before it.
    logic [TRIM_BITS-1:0] least_kept   [HOLD-1];
    logic [TRIM_BITS-1:0] most_kept    [HOLD-1];
    logic                 flagged_kept [HOLD-1];
    logic [TRIM_BITS-1:0] lowest;
    logic [TRIM_BITS-1:0] highest;
    logic                 any_flag;

    always_comb begin
        lowest   = least_now;
        highest  = most_now;
        any_flag = flagged_now;
        for (int k = 0; k < HOLD - 1; k++) begin
            if (least_kept[k] < lowest)  lowest  = least_kept[k];
            if (most_kept[k] > highest)  highest = most_kept[k];
            any_flag = any_flag | flagged_kept[k];
        end
    end

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            for (int k = 0; k < HOLD - 1; k++) begin
                least_kept[k]   <= '0;
                most_kept[k]    <= '0;
                flagged_kept[k] <= 1'b0;
            end
            filled  <= '0;
            in_lock <= 1'b0;
        end else if (!enable) begin
            for (int k = 0; k < HOLD - 1; k++) begin
                least_kept[k]   <= '0;
                most_kept[k]    <= '0;
                flagged_kept[k] <= 1'b0;
            end
            filled  <= '0;
            in_lock <= 1'b0;
        end else if (block_end) begin
            least_kept[0]   <= least_now;
            most_kept[0]    <= most_now;
            flagged_kept[0] <= flagged_now;
            for (int k = 1; k < HOLD - 1; k++) begin
                least_kept[k]   <= least_kept[k-1];
                most_kept[k]    <= most_kept[k-1];
                flagged_kept[k] <= flagged_kept[k-1];
            end
            if (filled != FILL_BITS'(HOLD - 1)) filled <= filled + FILL_BITS'(1);
            in_lock <= filled == FILL_BITS'(HOLD - 1) && !any_flag
                       && highest - lowest <= TRIM_BITS'(LOCK_TRIM_SPREAD);
        end

endmodule
