// =============================================================================
// lock_detect.sv  lock and loss of lock from the sampler sign
// =============================================================================

`timescale 1ns / 1ps

module lock_detect
    import synth_pkg::*;
(
    input  logic clk_ref,
    input  logic reset_n,
    input  logic enable,
    input  logic early,
    input  logic vtune_low,
    input  logic vtune_high,
    output logic in_lock,
    output logic slipped,
    output logic railed
);

    localparam int RUN_BITS = $clog2(LOCK_RUN + 1);

    logic [RUN_BITS-1:0] run;
    logic [7:0] cycle;
    logic [7:0] changes;
    logic       last;
    logic       long_run;
    logic       flagged;
    logic       change;
    logic       window_end;

    assign change     = early != last;
    assign window_end = cycle == 8'(LOCK_WINDOW - 1);
    assign slipped    = run == RUN_BITS'(LOCK_RUN);
    assign railed     = vtune_low | vtune_high;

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
            if (change)        run <= RUN_BITS'(1);
            else if (!slipped) run <= run + RUN_BITS'(1);
        end

    // ------------------------------------------------------------------------
    // sign changes in each window
    // ------------------------------------------------------------------------

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            cycle    <= '0;
            changes  <= '0;
            long_run <= 1'b0;
            flagged  <= 1'b0;
            in_lock  <= 1'b0;
        end else if (!enable) begin
            cycle    <= '0;
            changes  <= '0;
            long_run <= 1'b0;
            flagged  <= 1'b0;
            in_lock  <= 1'b0;
        end else if (window_end) begin
            in_lock  <= changes + 8'(change) >= 8'(LOCK_MIN_CHANGES) && !long_run && !slipped
                        && !flagged && !railed;
            cycle    <= '0;
            changes  <= '0;
            long_run <= 1'b0;
            flagged  <= 1'b0;
        end else begin
            cycle    <= cycle + 8'd1;
            changes  <= changes + 8'(change);
            long_run <= long_run | slipped;
            flagged  <= flagged | railed;
        end

endmodule
