// =============================================================================
// loop_gain_tb.sv  icp code from set Kvco counts, by the pump's law
// =============================================================================

`timescale 1ns / 1ps

module loop_gain_tb;

    import synth_pkg::*;

    localparam real PERIOD = 8.0;

    // the charge pump's own law, written out apart from the package
    localparam real UNIT_UA = 0.844;
    localparam int  BASE    = 22;
    localparam real RANGE   = 40.0 / 16.0;
    localparam real PRODUCT = 30.4;

    logic        clk_ref = 1'b0;
    logic        reset_n = 1'b0;
    logic        clear   = 1'b0;
    logic        start   = 1'b0;
    logic [3:0]  band = 4'd3;
    logic [4:0]  nint;
    logic [19:0] frac;
    logic        preset;
    logic [3:0]  preset_code;
    logic        count_start;
    logic [8:0]  count_length;
    logic        count_done   = 1'b0;
    logic [9:0]  count_result = '0;
    logic [9:0]  kvco_count;
    logic [5:0]  icp;
    logic        in_chord;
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
        return UNIT_UA * (BASE + code % 32) * (code >= 32 ? RANGE : 1.0);
    endfunction

    function automatic int nearest(real target);
        int best;
        best = 0;
        for (int code = 1; code < 64; code++)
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
    // cuts N, the place, the shape and the quotient. The shape's cut to whole
    // units alone moves the target by up to 0.4 %.
    function automatic bit near_midpoint(real least, real most);
        real middle;
        for (int code = 0; code < 63; code++) begin
            middle = (current_ua(code) + current_ua(code + 1)) / 2.0;
            if (middle > 0.995 * least && middle < 1.005 * most) return 1'b1;
        end
        return 1'b0;
    endfunction

    // ------------------------------------------------------------------------
    // counter
    // ------------------------------------------------------------------------

    // Each count is answered a few cycles after its start, first with LOW,
    // then with HIGH. The preset codes at each count's start and the last
    // preset before done are logged.
    int counts_seen;
    int count_codes [2];
    int place_code;
    int place_cycles;
    int gaps;

    task automatic run(input real ratio, input int low, input int high, output int cycles,
                       input int counts = 2);
        nint = 5'($rtoi($floor(ratio)));
        frac = 20'($rtoi((ratio - $floor(ratio)) * 1048576.0 + 0.5));
        counts_seen  = 0;
        place_code   = -1;
        place_cycles = 0;
        gaps         = 0;
        @(posedge clk_ref);
        #1 start = 1'b1;
        @(posedge clk_ref);
        #1 start = 1'b0;
        cycles = 0;
        while (!done && cycles < 4 * KVCO_SETTLE + 2 * KVCO_WINDOW + 200) begin
            if (count_start) begin
                count_codes[counts_seen % 2] = preset ? int'(preset_code) : -1;
                repeat (5) @(posedge clk_ref);
                #1 {count_done, count_result} = {1'b1, 10'(counts_seen == 0 ? low : high)};
                counts_seen++;
                @(posedge clk_ref);
                #1 count_done = 1'b0;
                cycles += 6;
            end else begin
                @(posedge clk_ref);
                #1 cycles++;
            end
            if (preset && counts_seen == counts) begin
                if (int'(preset_code) != place_code) place_cycles = 0;
                place_code = preset_code;
                place_cycles++;
            end else if (counts_seen == counts && !done)
                gaps++;
        end
    endtask

    // a fresh logic, with no kept counts
    task automatic restart();
        @(posedge clk_ref);
        #1 reset_n = 1'b0;
        #1 reset_n = 1'b1;
    endtask

    task automatic case_code(input real ratio, input int low, input int high, input int known);
        real target;
        real other;
        real place;
        real slack;
        int  expected;
        int  cycles;
        target   = target_ua(ratio, low, high, 0.0);
        other    = target_ua(ratio, low, high, place_cut(low, high));
        expected = nearest(target);
        restart();
        run(ratio, low, high, cycles);
        check(done, $sformatf("N %.4f counts %0d %0d: done after %0d cycles", ratio, low, high, cycles));
        check(counts_seen == 2 && count_codes[0] == 0 && count_codes[1] == 15,
              $sformatf("%0d counts at preset codes %0d and %0d", counts_seen, count_codes[0],
                        count_codes[1]));
        check(kvco_count == 10'(low - high), $sformatf("kvco count %0d", kvco_count));

        // lock-point preset: 15 x place, rounded after the logic's cut
        place = place_of(ratio, low, high);
        slack = 0.5 + 15.0 * place_cut(low, high);
        check(place_code >= 0 && $abs(place_code - 15.0 * place) <= slack
              && place_cycles >= PRESET_SETTLE_ACQ && gaps == 0 && !preset,
              $sformatf("lock-point preset code %0d for %0d cycles (15 x place %.2f), %0d gaps",
                        place_code, place_cycles, 15.0 * place, gaps));

        // the known answers hold for a flat shape
        if (known >= 0 && flat_shape())
            check(icp == 6'(known) && expected == known,
                  $sformatf("N %.4f counts %0d %0d: icp %0d, circuit's nearest %0d, known %0d",
                            ratio, low, high, icp, expected, known));
        else
            check(icp == 6'(expected) || icp == 6'(nearest(other))
                  || near_midpoint(target < other ? target : other, target < other ? other : target),
                  $sformatf("N %.4f counts %0d %0d: icp %0d, circuit's nearest %0d to %.2f uA",
                            ratio, low, high, icp, expected, target));
        $display("case N %.4f kvco count %3d place %.3f target %6.2f uA icp %2d (%.2f uA) preset %2d",
                 ratio, low - high, place, target, icp, current_ua(icp), place_code);
    endtask

    // A second start on the same band takes the kept counts: no count, the
    // same Kvco count, and the new channel's code and preset.
    task automatic case_kept(input real first, input real second, input int low, input int high);
        int cycles;
        int expected;
        restart();
        run(first, low, high, cycles);
        expected = nearest(target_ua(second, low, high, 0.0));
        run(second, 0, 0, cycles, 0);
        check(done && counts_seen == 0 && kvco_count == 10'(low - high),
              $sformatf("kept: %0d counts, kvco count %0d, done %0d", counts_seen, kvco_count, done));
        check(cycles <= PRESET_SETTLE_ACQ + 60 && place_cycles >= PRESET_SETTLE_ACQ,
              $sformatf("kept: done after %0d cycles, preset held %0d", cycles, place_cycles));
        check(icp == 6'(expected) || near_midpoint(target_ua(second, low, high, place_cut(low, high)),
                                                   target_ua(second, low, high, 0.0)),
              $sformatf("kept: icp %0d, circuit's nearest %0d", icp, expected));
        $display("case kept N %.4f then %.4f counts %0d %0d icp %0d preset %0d after %0d cycles",
                 first, second, low, high, icp, place_code, cycles);
    endtask

    // the channel's target count N x 64 against the kept chord
    task automatic case_chord(input real ratio, input int kept_band, input bit expected);
        nint = 5'($rtoi($floor(ratio)));
        frac = 20'($rtoi((ratio - $floor(ratio)) * 1048576.0 + 0.5));
        band = 4'(kept_band);
        #1 check(in_chord == expected, $sformatf("N %.4f band %0d: in_chord %0d, expected %0d",
                                                ratio, kept_band, in_chord, expected));
        band = 4'd3;
    endtask

    int value_cycles;

    initial begin
        #20 reset_n = 1'b1;
        #1 check(icp == 6'(ICP_CODE_RESET), $sformatf("icp %0d after reset", icp));

        // known answers: both ends, each side of the range bit, inside each range
        case_code(28.0, 1850, 1790, 0);      // 14.19 uA, below code 0 (18.57)
        case_code(28.0, 1850, 1804, 0);      // 18.50 uA, code 0 gives 18.57
        case_code(29.0, 1850, 1811, 5);      // 22.61 uA, code 5 gives 22.79
        case_code(28.7, 1850, 1830, 30);     // 43.62 uA, code 30 gives 43.89
        case_code(28.0, 1850, 1831, 31);     // 44.80 uA, code 31 gives 44.73
        case_code(29.0, 1850, 1831, 32);     // 46.40 uA, code 32 gives 46.42
        case_code(28.7, 1850, 1832, 33);     // 48.47 uA, code 33 gives 48.53
        case_code(28.0, 1850, 1840, 50);     // 85.12 uA, code 50 gives 84.40
        case_code(29.4, 1850, 1843, 63);     // 127.7 uA, above code 63 (111.8)

        // every Kvco count from 10 to 45 at three channels
        for (int difference = 10; difference <= 45; difference++) begin
            case_code(28.0, 1900, 1900 - difference, -1);
            case_code(28.73, 1900, 1900 - difference, -1);
            case_code(29.4, 1900, 1900 - difference, -1);
        end

        // lock points across the chord and past both ends (target count 1815.7)
        for (int offset = -3; offset <= 29; offset++)
            case_code(28.37, 1816 + offset, 1816 + offset - 26, -1);

        // no gain can follow from a zero or reversed difference, and the
        // preset returns to the start level
        case_code(28.5, 1850, 1800, -1);
        restart();
        run(28.5, 1800, 1800, value_cycles);
        check(icp == 6'(ICP_CODE_RESET) && place_code == PRESET_START_CODE,
              $sformatf("zero difference keeps the reset code (icp %0d, preset %0d)", icp, place_code));
        run(28.5, 1800, 1830, value_cycles);
        check(icp == 6'(ICP_CODE_RESET) && counts_seen == 2,
              $sformatf("reversed counts keep the reset code and are not kept (icp %0d, %0d counts)",
                        icp, counts_seen));

        // kept counts, and the chord test of a channel write
        case_kept(28.7, 28.55, 1850, 1824);
        case_chord(28.7, 3, 1'b1);           // 1836.8 inside 1824 to 1850
        case_chord(28.5, 3, 1'b1);           // 1824.0, the high end
        case_chord(28.45, 3, 1'b0);          // 1820.8, beyond code 15
        case_chord(28.95, 3, 1'b0);          // 1852.8, beyond code 0
        case_chord(28.7, 4, 1'b0);           // band 4 never counted
        @(posedge clk_ref);
        #1 clear = 1'b1;
        @(posedge clk_ref);
        #1 clear = 1'b0;
        case_chord(28.7, 3, 1'b1);           // clear keeps the counts

        $display("loop_gain_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
