// =============================================================================
// loop_gain_tb.sv  icp code from set Kvco counts, by the pump's law
// =============================================================================

`timescale 1ns / 1ps

module loop_gain_tb;

    import synth_pkg::*;

    localparam real PERIOD = 8.0;

    // the charge pump's own law, written out apart from the package
    localparam real UNIT_UA = 1.25;
    localparam int  BASE    = 21;
    localparam real RANGE   = 32.0 / 18.0;
    localparam real PRODUCT = 33.1;

    logic        clk_ref = 1'b0;
    logic        reset_n = 1'b0;
    logic        clear   = 1'b0;
    logic        start   = 1'b0;
    logic [4:0]  nint;
    logic [19:0] frac;
    logic        preset_low;
    logic        preset_high;
    logic        preset_mid;
    logic        count_start;
    logic [8:0]  count_length;
    logic        count_done   = 1'b0;
    logic [9:0]  count_result = '0;
    logic [9:0]  kvco_count;
    logic [4:0]  icp;
    logic        busy;
    logic        done;

    int checks   = 0;
    int failures = 0;

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    loop_gain dut (.*);

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %.1f ns  %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // expected code
    // ------------------------------------------------------------------------

    function automatic real current_ua(int code);
        return UNIT_UA * (BASE + code % 16) * (code >= 16 ? RANGE : 1.0);
    endfunction

    function automatic int nearest(real target);
        int best;
        best = 0;
        for (int code = 1; code < 32; code++)
            if ($abs(current_ua(code) - target) < $abs(current_ua(best) - target)) best = code;
        return best;
    endfunction

    // ------------------------------------------------------------------------
    // local Kvco shape of the package
    // ------------------------------------------------------------------------

    function automatic int shape_point(int index);
        case (index)
            0:       return KVCO_SHAPE_0;
            1:       return KVCO_SHAPE_1;
            2:       return KVCO_SHAPE_2;
            3:       return KVCO_SHAPE_3;
            4:       return KVCO_SHAPE_4;
            5:       return KVCO_SHAPE_5;
            6:       return KVCO_SHAPE_6;
            7:       return KVCO_SHAPE_7;
            default: return KVCO_SHAPE_8;
        endcase
    endfunction

    function automatic bit flat_shape();
        for (int index = 0; index < 9; index++)
            if (shape_point(index) != 1 << KVCO_SHAPE_FRACTION) return 1'b0;
        return 1'b1;
    endfunction

    // lock point's place in the chord, clamped
    function automatic real place_of(real ratio, int low, int high);
        real place;
        place = (low - ratio * KVCO_WINDOW / COUNT_PRESCALER) / (low - high);
        return place < 0.0 ? 0.0 : place > 1.0 ? 1.0 : place;
    endfunction

    function automatic real shape_at(real place);
        int  index;
        real step;
        index = $rtoi($floor(place * 8.0));
        if (index >= 8) return real'(shape_point(8)) / (1 << KVCO_SHAPE_FRACTION);
        step = place * 8.0 - index;
        return ((1.0 - step) * shape_point(index) + step * shape_point(index + 1))
               / (1 << KVCO_SHAPE_FRACTION);
    endfunction

    // The logic cuts the place to KVCO_PLACE_BITS bits and the target count
    // to a sixteenth, so the shape may be taken from a place up to that much
    // below the exact one.
    function automatic real target_ua(real ratio, int low, int high, real below);
        real place;
        place = place_of(ratio, low, high) - below;
        return PRODUCT * ratio / (low - high) / shape_at(place < 0.0 ? 0.0 : place);
    endfunction

    function automatic real place_cut(int low, int high);
        return 1.0 / (1 << KVCO_PLACE_BITS) + 1.0 / 16.0 / (low - high);
    endfunction

    // A target this close to a midpoint may go either way, since the logic
    // cuts N, the place, the shape and the quotient.
    function automatic bit near_midpoint(real least, real most);
        real middle;
        for (int code = 0; code < 31; code++) begin
            middle = (current_ua(code) + current_ua(code + 1)) / 2.0;
            if (middle > 0.998 * least && middle < 1.002 * most) return 1'b1;
        end
        return 1'b0;
    endfunction

    // ------------------------------------------------------------------------
    // counter
    // ------------------------------------------------------------------------

    // Each count is answered a few cycles after its start, first with LOW,
    // then with HIGH.
    int centred;
    int overlaps;

    task automatic run(input real ratio, input int low, input int high, output int cycles);
        nint = 5'($rtoi($floor(ratio)));
        frac = 20'($rtoi((ratio - $floor(ratio)) * 1048576.0 + 0.5));
        @(posedge clk_ref);
        #1 start = 1'b1;
        @(posedge clk_ref);
        #1 start = 1'b0;
        cycles = 0;
        for (int reading = 0; reading < 2; reading++) begin
            while (!count_start) begin
                @(posedge clk_ref);
                #1;
            end
            repeat (5) @(posedge clk_ref);
            #1 {count_done, count_result} = {1'b1, 10'(reading == 0 ? low : high)};
            @(posedge clk_ref);
            #1 count_done = 1'b0;
        end
        while (!done && cycles < 2 * KVCO_SETTLE) begin
            @(posedge clk_ref);
            #1 cycles++;
            if (preset_mid) centred++;
            if (preset_mid && (preset_low || preset_high)) overlaps++;
        end
    endtask

    task automatic case_code(input real ratio, input int low, input int high, input int known);
        real target;
        real other;
        int  expected;
        int  cycles;
        target   = target_ua(ratio, low, high, 0.0);
        other    = target_ua(ratio, low, high, place_cut(low, high));
        expected = nearest(target);
        centred  = 0;
        overlaps = 0;
        run(ratio, low, high, cycles);
        check(done, $sformatf("N %.4f counts %0d %0d: done after %0d cycles", ratio, low, high, cycles));
        check(centred == KVCO_SETTLE - 1 && overlaps == 0 && !preset_mid,
              $sformatf("vmid preset for %0d cycles before done, %0d overlaps", centred, overlaps));
        check(kvco_count == 10'(low - high), $sformatf("kvco count %0d", kvco_count));
        // the known answers hold for a flat shape
        if (known >= 0 && flat_shape())
            check(icp == 5'(known) && expected == known,
                  $sformatf("N %.4f counts %0d %0d: icp %0d, circuit's nearest %0d, known %0d",
                            ratio, low, high, icp, expected, known));
        else
            check(icp == 5'(expected) || icp == 5'(nearest(other))
                  || near_midpoint(target < other ? target : other, target < other ? other : target),
                  $sformatf("N %.4f counts %0d %0d: icp %0d, circuit's nearest %0d to %.2f uA",
                            ratio, low, high, icp, expected, target));
        $display("case N %.4f kvco count %3d place %.3f target %6.2f uA icp %2d (%.2f uA)", ratio,
                 low - high, place_of(ratio, low, high), target, icp, current_ua(icp));
    endtask

    int value_cycles;

    initial begin
        #20 reset_n = 1'b1;
        #1 check(icp == 5'(ICP_CODE_RESET), $sformatf("icp %0d after reset", icp));

        // known answers: each side of the range change, the two ends
        case_code(28.7, 1850, 1829, 15);     // 45.24 uA, code 15 gives 45.00
        case_code(28.0, 1850, 1820, 4);      // 30.89 uA, code 4 gives 31.25
        case_code(29.4, 1850, 1837, 29);     // 74.86 uA, code 29 gives 75.56
        case_code(28.0, 1850, 1810, 0);      // 23.17 uA, below code 0
        case_code(29.4, 1850, 1841, 31);     // 108.1 uA, above code 31

        // every Kvco count from 10 to 45 at three channels
        for (int difference = 10; difference <= 45; difference++) begin
            case_code(28.0, 1900, 1900 - difference, -1);
            case_code(28.73, 1900, 1900 - difference, -1);
            case_code(29.4, 1900, 1900 - difference, -1);
        end

        // lock points across the chord and past both ends (target count 1815.7)
        for (int offset = -3; offset <= 29; offset++)
            case_code(28.37, 1816 + offset, 1816 + offset - 26, -1);

        // no gain can follow from a zero or reversed difference
        case_code(28.5, 1850, 1800, -1);
        run(28.5, 1800, 1800, value_cycles);
        check(icp == 5'(ICP_CODE_RESET), $sformatf("zero difference keeps the reset code (icp %0d)", icp));
        run(28.5, 1800, 1830, value_cycles);
        check(icp == 5'(ICP_CODE_RESET), $sformatf("reversed counts keep the reset code (icp %0d)", icp));

        $display("loop_gain_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
