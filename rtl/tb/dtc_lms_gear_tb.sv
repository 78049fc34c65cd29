// =============================================================================
// dtc_lms_gear_tb.sv  step gear of the DTC LMS, known answers
// =============================================================================

`timescale 1ns / 1ps

module dtc_lms_gear_tb;

    import synth_pkg::*;

    localparam real PERIOD = 8.0;

    logic              clk_ref    = 1'b0;
    logic              reset_n    = 1'b0;
    logic              load       = 1'b0;
    logic              adapt      = 1'b0;
    logic              hold       = 1'b0;
    logic              rescale    = 1'b0;
    logic              rescale_up = 1'b0;
    logic [15:0]       gain_start = 16'd30720;
    logic signed [9:0] bow_start  = '0;
    logic              early      = 1'b0;
    logic [11:0]       code_residue;
    logic [15:0]       gain;
    logic signed [9:0] bow;
    logic              at_end;

    int checks   = 0;
    int failures = 0;

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    dtc_lms dut (.*);

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %.1f ns  %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // expected gear
    // ------------------------------------------------------------------------

    // The residue stays at 0xC00, so the gain rises on every early decision
    // and the bow falls on it, and the two nets are always opposite. The
    // expected factors follow the rule with AGREE and TOP, which +agree and
    // +top can move to show that a wrong rule is caught. The bow is
    // expected to hold through the first block and after every block in
    // which the gain agreed, unless +slewing_bow expects it to move always.
    int agree;
    int top;
    int gain_factor;
    int bow_factor;
    bit bow_free;
    bit slewing_bow;

    function automatic int geared(input int factor, input int net);
        if (net >= agree || net <= -agree) return factor * 2 > top ? top : factor * 2;
        return factor / 2 < 1 ? 1 : factor / 2;
    endfunction

    // factors and bow hold after a block whose gain net was NET
    task automatic next_gear(input int net);
        gain_factor = geared(gain_factor, net);
        bow_factor  = bow_free ? geared(bow_factor, -net) : 1;
        bow_free    = slewing_bow || !(net >= agree || net <= -agree);
        if (!bow_free) bow_factor = 1;
    endtask

    // a new start of adaption, or a load
    task automatic restart_gear();
        gain_factor = 1;
        bow_factor  = 1;
        bow_free    = slewing_bow;
    endtask

    // one adapting cycle; returns the moves of gain and bow
    task automatic move(input bit up, output int gain_move, output int bow_move);
        int gain_before;
        int bow_before;
        early       = up;
        gain_before = int'(gain);
        bow_before  = int'(bow);
        @(posedge clk_ref);
        #1;
        gain_move = int'(gain) - gain_before;
        bow_move  = int'(bow) - bow_before;
    endtask

    // One block of LMS_GEAR_BLOCK moves, UPS of them up and first. Each move
    // must be the base step times the expected factor, or none for a held
    // bow, unless the coefficient sits at an end.
    task automatic block(input string name, input int ups);
        int    gain_move;
        int    bow_move;
        int    gain_misses;
        int    bow_misses;
        int    net;
        string bow_text;
        gain_misses = 0;
        bow_misses  = 0;
        for (int k = 0; k < LMS_GEAR_BLOCK; k++) begin
            move(k < ups, gain_move, bow_move);
            if (gain_move != (k < ups ? 1 : -1) * LMS_GAIN_STEP * gain_factor
                && gain != 16'(GAIN_MAX) && gain != 16'(GAIN_MIN))
                gain_misses++;
            if (bow_move != (bow_free ? (k < ups ? -1 : 1) * LMS_BOW_STEP * bow_factor : 0)
                && bow != 10'(BOW_MAX) && bow != 10'(BOW_MIN))
                bow_misses++;
        end
        check(gain_misses == 0, $sformatf("%s: %0d gain moves off %0d x %0d", name, gain_misses,
                                          LMS_GAIN_STEP, gain_factor));
        check(bow_misses == 0, $sformatf("%s: %0d bow moves off %0d x %0d", name, bow_misses,
                                         LMS_BOW_STEP, bow_free ? bow_factor : 0));
        net = 2 * ups - LMS_GEAR_BLOCK;
        next_gear(net);
        if (bow_free) bow_text = $sformatf("%0d", bow_factor);
        else          bow_text = "held";
        $display("case %-16s net %+3d gain %5d bow %4d, factors next %0d %s", name, net, gain,
                 bow, gain_factor, bow_text);
    endtask

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------

    int gain_move;
    int bow_move;
    int held_gain;
    int held_bow;
    int ends [6];
    int count;

    initial begin
        if (!$value$plusargs("agree=%d", agree)) agree = LMS_GEAR_AGREE;
        if (!$value$plusargs("top=%d", top))     top   = LMS_GEAR_TOP;
        slewing_bow  = $test$plusargs("slewing_bow");
        code_residue = 12'hC00;
        restart_gear();
        // the residue history fills before the first decision is judged
        #20 reset_n = 1'b1;
        repeat (SAMPLER_LATENCY + 1) @(posedge clk_ref);
        #1 adapt = 1'b1;

        // Agreeing blocks double the factor up to the top: 256, 512, 1024,
        // 2048, 4096 and again 4096 units of gain. The bow holds while the
        // gain slews.
        for (int k = 0; k < 6; k++) begin
            block($sformatf("agree-%0d", k + 1), LMS_GEAR_BLOCK);
            ends[k] = gain;
        end
        check(ends[0] == 30976 && ends[1] == 31488 && ends[2] == 32512 && ends[3] == 34560
              && ends[4] == 38656 && ends[5] == 42752,
              $sformatf("gain at the block ends %0d %0d %0d %0d %0d %0d", ends[0], ends[1],
                        ends[2], ends[3], ends[4], ends[5]));
        check(bow == 10'sd0 && !at_end, $sformatf("bow %0d held while the gain slews", bow));

        // mixed blocks halve the factor down to 1, with no net move
        for (int k = 0; k < 6; k++) begin
            count = 0;
            for (int j = 0; j < LMS_GEAR_BLOCK; j++) begin
                move(j % 2 == 0, gain_move, bow_move);
                if ($abs(gain_move) != LMS_GAIN_STEP * gain_factor) count++;
            end
            check(count == 0 && gain == 16'd42752,
                  $sformatf("mixed-%0d: %0d gain moves off %0d, gain %0d", k + 1, count,
                            LMS_GAIN_STEP * gain_factor, gain));
            next_gear(0);
        end
        check(gain_factor == 1 && bow_factor == 1, "factors back at 1");

        // |net| at LMS_GEAR_AGREE doubles, two short of it halves, either way
        block("net+24", 44);
        block("net+22", 43);
        block("net-24", 20);
        block("net-22", 21);
        block("net0", 32);

        // A hold mid-block freezes the coefficients and the block count, so
        // the block ends after 64 adapting cycles, not 64 cycles.
        for (int k = 0; k < 32; k++) move(1'b1, gain_move, bow_move);
        hold      = 1'b1;
        held_gain = gain;
        held_bow  = bow;
        for (int k = 0; k < 100; k++) move(k % 3 == 0, gain_move, bow_move);
        check(gain == 16'(held_gain) && bow == 10'(held_bow), "hold freezes gain and bow");
        hold  = 1'b0;
        count = 0;
        for (int k = 0; k < 32; k++) begin
            move(1'b1, gain_move, bow_move);
            if (gain_move != LMS_GAIN_STEP) count++;
        end
        move(1'b1, gain_move, bow_move);
        check(count == 0 && gain_move == 2 * LMS_GAIN_STEP,
              $sformatf("hold: %0d moves off the base step, then %0d", count, gain_move));
        next_gear(LMS_GEAR_BLOCK);

        // A stop of adaption mid-block restarts the gear: 64 base steps from
        // the new start, then a doubled one.
        for (int k = 0; k < 63; k++) move(1'b1, gain_move, bow_move);
        move(1'b1, gain_move, bow_move);
        check(gain_move == 4 * LMS_GAIN_STEP, $sformatf("factor 4 before the stop (%0d)", gain_move));
        for (int k = 0; k < 10; k++) move(1'b1, gain_move, bow_move);
        adapt     = 1'b0;
        held_gain = gain;
        for (int k = 0; k < 5; k++) move(1'b1, gain_move, bow_move);
        check(gain == 16'(held_gain), "no adaption keeps the gain");
        adapt = 1'b1;
        count = 0;
        for (int k = 0; k < LMS_GEAR_BLOCK; k++) begin
            move(1'b1, gain_move, bow_move);
            if (gain_move != LMS_GAIN_STEP) count++;
        end
        move(1'b1, gain_move, bow_move);
        check(count == 0 && gain_move == 2 * LMS_GAIN_STEP,
              $sformatf("restart: %0d moves off the base step, then %0d", count, gain_move));

        // A load restarts the gear too, and a geared step stops at GAIN_MAX:
        // 256 and 512 units up, then 16 a cycle into the end.
        gain_start = 16'(GAIN_MAX - 1000);
        bow_start  = '0;
        load       = 1'b1;
        @(posedge clk_ref);
        #1 load = 1'b0;
        check(gain == gain_start && bow == bow_start, "start values loaded");
        restart_gear();
        block("load-1", LMS_GEAR_BLOCK);
        check(gain == 16'(GAIN_MAX - 744), $sformatf("gain %0d after a block from the load", gain));
        block("load-2", LMS_GEAR_BLOCK);
        count = 0;
        for (int k = 0; k < LMS_GEAR_BLOCK; k++) begin
            move(1'b1, gain_move, bow_move);
            if (gain > 16'(GAIN_MAX)) count++;
        end
        check(count == 0 && gain == 16'(GAIN_MAX) && at_end,
              $sformatf("gain %0d stops at GAIN_MAX, %0d cycles beyond it", gain, count));

        // With the gain's moves mixed the bow gears on its own. The residue
        // alternates between 0x000 and 0xC00 and every decision is early,
        // so the gain's moves cancel and the bow falls on every cycle. It
        // holds through the first block after the load, falls 64, 128 and
        // 256, and then its factor of 8 runs it into BOW_MIN.
        gain_start = 16'd30720;
        load       = 1'b1;
        @(posedge clk_ref);
        #1 load = 1'b0;
        restart_gear();
        for (int b = 0; b < 5; b++) begin
            count = 0;
            for (int k = 0; k < LMS_GEAR_BLOCK; k++) begin
                code_residue = k % 2 ? 12'hC00 : 12'h000;
                move(1'b1, gain_move, bow_move);
                if (bow_move != (bow_free ? -LMS_BOW_STEP * bow_factor : 0)
                    && bow != 10'(BOW_MIN))
                    count++;
            end
            ends[b] = bow;
            check(count == 0, $sformatf("bow-%0d: %0d bow moves off %0d", b + 1, count,
                                        bow_free ? bow_factor : 0));
            bow_factor = bow_free ? geared(bow_factor, -LMS_GEAR_BLOCK) : 1;
            bow_free   = 1'b1;
            $display("case %-16s gain %5d bow %4d, bow factor next %0d", $sformatf("bow-%0d", b + 1),
                     gain, bow, bow_factor);
        end
        check(ends[0] == 0 && ends[1] == -64 && ends[2] == -192 && ends[3] == -448
              && ends[4] == BOW_MIN && at_end,
              $sformatf("bow at the block ends %0d %0d %0d %0d %0d", ends[0], ends[1], ends[2],
                        ends[3], ends[4]));

        $display("dtc_lms_gear_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
