// =============================================================================
// lock_detect_tb.sv  lock and loss of lock from set sign sequences
// =============================================================================

`timescale 1ns / 1ps

module lock_detect_tb;

    import synth_pkg::*;

    localparam real PERIOD = 8.0;

    logic clk_ref    = 1'b0;
    logic reset_n    = 1'b0;
    logic enable     = 1'b0;
    logic early      = 1'b0;
    logic vtune_low  = 1'b0;
    logic vtune_high = 1'b0;
    logic in_lock;
    logic slipped;
    logic railed;

    int checks   = 0;
    int failures = 0;
    int seed     = 5;

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    lock_detect dut (.*);

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %.1f ns  %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // stimulus
    // ------------------------------------------------------------------------

    // Each call drives CYCLES signs: a change every PERIOD_OF_CHANGE cycles,
    // or random signs with 0.
    task automatic signs(input int cycles, input int period_of_change);
        for (int k = 0; k < cycles; k++) begin
            @(posedge clk_ref);
            #1;
            if (period_of_change == 0)        early = $random(seed) & 1;
            else if (k % period_of_change == 0) early = ~early;
        end
    endtask

    task automatic restart();
        @(posedge clk_ref);
        #1 enable = 1'b0;
        @(posedge clk_ref);
        #1 enable = 1'b1;
    endtask

    int first_slip;

    initial begin
        #20 reset_n = 1'b1;

        // ------------------------------------------------------------------
        // lock from random signs, taken at the end of the first window
        // ------------------------------------------------------------------
        restart();
        signs(LOCK_WINDOW - 2, 0);
        check(!in_lock, "no lock before the first window ends");
        signs(4, 0);
        check(in_lock, "lock at the end of a window of random signs");
        signs(3 * LOCK_WINDOW, 0);
        check(in_lock && !slipped, "lock held over random signs");

        // ------------------------------------------------------------------
        // the sign-change criterion at its threshold
        // ------------------------------------------------------------------
        // A change every 8 cycles gives exactly 16 changes a window, and one
        // every 9 cycles gives 14.
        restart();
        signs(3 * LOCK_WINDOW, 8);
        check(in_lock, "16 changes a window lock");
        restart();
        signs(3 * LOCK_WINDOW, 9);
        check(!in_lock, "14 changes a window do not lock");

        // ------------------------------------------------------------------
        // run length: 63 samples of one sign pass, 64 slip
        // ------------------------------------------------------------------
        restart();
        signs(2 * LOCK_WINDOW, 0);
        @(posedge clk_ref);
        #1 early = ~early;
        for (int k = 1; k < LOCK_RUN; k++) begin
            @(posedge clk_ref);
            #1 check(!slipped, $sformatf("no slip after %0d cycles of one sign", k));
        end
        early = ~early;
        check(!slipped, "a change after 63 cycles clears the run");

        first_slip = 0;
        for (int k = 1; k <= LOCK_RUN + 4; k++) begin
            @(posedge clk_ref);
            #1 if (slipped && first_slip == 0) first_slip = k;
        end
        check(first_slip == LOCK_RUN, $sformatf("slip after %0d cycles of one sign, expected %0d",
                                                first_slip, LOCK_RUN));
        signs(2 * LOCK_WINDOW, 0);
        check(in_lock, "lock again after the run ends");

        // ------------------------------------------------------------------
        // window flags
        // ------------------------------------------------------------------
        #1 vtune_high = 1'b1;
        #1 check(railed, "vtune_high raises railed");
        @(posedge clk_ref);
        #1 vtune_high = 1'b0;
        signs(LOCK_WINDOW + 2, 0);
        check(!in_lock, "a window with a flag does not lock");
        signs(LOCK_WINDOW, 0);
        check(in_lock, "the next clean window locks");
        #1 vtune_low = 1'b1;
        #1 check(railed, "vtune_low raises railed");
        #1 vtune_low = 1'b0;

        // ------------------------------------------------------------------
        // disable clears
        // ------------------------------------------------------------------
        @(posedge clk_ref);
        #1 enable = 1'b0;
        @(posedge clk_ref);
        #1 check(!in_lock && !slipped, "disable clears the detector");
        repeat (2 * LOCK_RUN) @(posedge clk_ref);
        #1 check(!slipped, "no slip while disabled");

        $display("lock_detect_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
