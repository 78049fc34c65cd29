// =============================================================================
// lock_detect_tb.sv  lock and loss of lock from set trim codes and flags
// =============================================================================

`timescale 1ns / 1ps

module lock_detect_tb;

    import synth_pkg::*;

    localparam real PERIOD = 8.0;
    localparam int  HOLD   = LOCK_HOLD_BLOCKS * TRIM_BLOCK;

    logic                 clk_ref    = 1'b0;
    logic                 reset_n    = 1'b0;
    logic                 enable     = 1'b0;
    logic                 early      = 1'b0;
    wire                  far;
    logic [TRIM_BITS-1:0] trim       = TRIM_BITS'(TRIM_RESET);
    logic                 vtune_low  = 1'b0;
    logic                 vtune_high = 1'b0;
    logic                 in_lock;
    logic                 lost;
    logic                 railed;

    // +far=open leaves the far flag undriven, which must fail the bench
    logic far_drive = 1'b0;
    bit   far_open;

    assign far = far_open ? 1'bz : far_drive;

    int checks   = 0;
    int failures = 0;
    int seed     = 5;
    int cycle    = 0;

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

    // The trim steps on block ends as balance_trim's does: the k-th code of
    // the list holds for the k-th block after enable, the last one from
    // then on. Signs are random, or hold for RUN cycles at a time when RUN
    // is above 0.
    int codes [12];
    int code_count = 0;
    int run_length = 0;

    always @(posedge clk_ref) begin
        #1;
        if (!enable) cycle = 0;
        else         cycle++;
        if (code_count > 0)
            trim = TRIM_BITS'(codes[(cycle / TRIM_BLOCK) < code_count ? cycle / TRIM_BLOCK
                                                                      : code_count - 1]);
        if (run_length == 0)                early = $random(seed) & 1;
        else if (cycle % run_length == 0)   early = ~early;
    end

    task automatic restart(input string code_list, input int run);
        @(posedge clk_ref);
        #2 enable = 1'b0;
        code_count = $sscanf(code_list, "%d %d %d %d %d %d %d %d %d %d %d %d", codes[0], codes[1],
                             codes[2], codes[3], codes[4], codes[5], codes[6], codes[7], codes[8],
                             codes[9], codes[10], codes[11]);
        run_length = run;
        @(posedge clk_ref);
        #2 enable = 1'b1;
    endtask

    // cycles from enable to in_lock, or -1 if it stays low for LIMIT more
    task automatic time_lock(input int limit, output int spent);
        spent = -1;
        for (int k = 1; k <= limit; k++) begin
            @(posedge clk_ref);
            #3 if (in_lock === 1'b1) begin
                spent = cycle;
                return;
            end
        end
    endtask

    int spent;
    int first_loss;

    initial begin
        far_open = $test$plusargs("far=open");
        #20 reset_n = 1'b1;

        // ------------------------------------------------------------------
        // steady trim and random signs: lock at the end of the last block
        // ------------------------------------------------------------------
        restart("32", 0);
        time_lock(3 * HOLD, spent);
        check(spent == HOLD, $sformatf("steady trim locks after %0d cycles, expected %0d", spent, HOLD));
        repeat (3 * HOLD) @(posedge clk_ref);
        #3 check(in_lock === 1'b1 && lost === 1'b0, "lock held over random signs");

        // ------------------------------------------------------------------
        // trim spread over the last blocks
        // ------------------------------------------------------------------
        // A limit cycle between two codes, one sign a block, is the half-step
        // case and locks. A spread of two codes does not, until it has left
        // the last LOCK_HOLD_BLOCKS blocks.
        restart("32 33 32 33 32 33 32 33 32 33", TRIM_BLOCK);
        time_lock(3 * HOLD, spent);
        check(spent == HOLD, $sformatf("two-code limit cycle locks after %0d cycles", spent));

        restart("31 32 33 32 33 32 33 32", 0);
        time_lock(3 * HOLD, spent);
        check(spent == HOLD + TRIM_BLOCK,
              $sformatf("spread of two in the first block: lock after %0d cycles, expected %0d",
                        spent, HOLD + TRIM_BLOCK));

        restart("40 39 38 37 36 35 34 33 32 31 30", 0);
        time_lock(3 * HOLD, spent);
        check(spent == -1, $sformatf("a walking trim never locks (%0d)", spent));

        restart("32 32 32 32 34 32 32 32 32", 0);
        time_lock(HOLD, spent);
        check(spent == HOLD, $sformatf("lock before the step after %0d cycles", spent));
        repeat (TRIM_BLOCK) @(posedge clk_ref);
        #3 check(in_lock === 1'b0, "a step of two codes drops in_lock at the block's end");
        time_lock(3 * HOLD, spent);
        check(spent == HOLD + 5 * TRIM_BLOCK,
              $sformatf("lock again after %0d cycles once the step has left, expected %0d",
                        spent, HOLD + 5 * TRIM_BLOCK));

        // ------------------------------------------------------------------
        // sign runs: LOCK_RUN - 1 cycles of one sign lock, LOCK_RUN do not
        // ------------------------------------------------------------------
        restart("32", LOCK_RUN - 1);
        time_lock(3 * HOLD, spent);
        check(spent == HOLD, $sformatf("runs of %0d lock after %0d cycles", LOCK_RUN - 1, spent));
        restart("32", LOCK_RUN);
        time_lock(3 * HOLD, spent);
        check(spent == -1, $sformatf("runs of %0d never lock (%0d)", LOCK_RUN, spent));

        // ------------------------------------------------------------------
        // window flags: railed at once, and no lock for the blocks after
        // ------------------------------------------------------------------
        restart("32", 0);
        repeat (TRIM_BLOCK + 10) @(posedge clk_ref);
        #1 vtune_high = 1'b1;
        #1 check(railed === 1'b1, "vtune_high raises railed");
        @(posedge clk_ref);
        #1 vtune_high = 1'b0;
        time_lock(3 * HOLD, spent);
        check(spent == HOLD + 2 * TRIM_BLOCK,
              $sformatf("a flag in the second block: lock after %0d cycles, expected %0d", spent,
                        HOLD + 2 * TRIM_BLOCK));
        #1 vtune_low = 1'b1;
        #1 check(railed === 1'b1, "vtune_low raises railed");
        #1 vtune_low = 1'b0;

        // ------------------------------------------------------------------
        // far flag: lost after LOSS_CYCLES in a row, signs ignored
        // ------------------------------------------------------------------
        restart("32", 0);
        time_lock(3 * HOLD, spent);
        run_length = 4 * LOCK_RUN;
        repeat (3 * LOCK_RUN) @(posedge clk_ref);
        #3 check(lost === 1'b0, "a long run of one sign is not a loss");
        run_length = 0;

        @(posedge clk_ref);
        #1 far_drive = 1'b1;
        repeat (LOSS_CYCLES - 1) @(posedge clk_ref);
        #1 far_drive = 1'b0;
        #2 check(lost === 1'b0, "a far flag of LOSS_CYCLES - 1 cycles is not a loss");
        @(posedge clk_ref);
        #1 far_drive = 1'b1;
        first_loss = 0;
        for (int k = 1; k <= LOSS_CYCLES + 4; k++) begin
            @(posedge clk_ref);
            #1 if (lost === 1'b1 && first_loss == 0) first_loss = k;
        end
        check(first_loss == LOSS_CYCLES, $sformatf("lost after %0d cycles of far, expected %0d",
                                                   first_loss, LOSS_CYCLES));
        far_drive = 1'b0;
        @(posedge clk_ref);
        #3 check(lost === 1'b0, "far low clears lost");

        // ------------------------------------------------------------------
        // disable clears
        // ------------------------------------------------------------------
        far_drive = 1'b1;
        @(posedge clk_ref);
        #2 enable = 1'b0;
        @(posedge clk_ref);
        #3 check(in_lock === 1'b0 && lost === 1'b0, "disable clears the detector");
        repeat (2 * LOSS_CYCLES) @(posedge clk_ref);
        #3 check(lost === 1'b0, "no loss while disabled");
        far_drive = 1'b0;

        $display("lock_detect_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
