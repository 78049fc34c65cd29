// =============================================================================
// dtc_lms_tb.sv  LMS of DTC gain and bow against a phase model
// =============================================================================

`timescale 1ns / 1ps

module dtc_lms_tb;

    import synth_pkg::*;

    localparam real PERIOD = 8.0;

    logic              clk_ref = 1'b0;
    logic              reset_n = 1'b0;
    logic              load    = 1'b0;
    logic              adapt   = 1'b0;
    logic              hold    = 1'b0;
    logic              rescale = 1'b0;
    logic              rescale_up = 1'b0;
    logic [15:0]       gain_start = 16'd30720;
    logic signed [9:0] bow_start  = '0;
    logic              early;
    logic [11:0]       code_residue = '0;
    logic [15:0]       gain;
    logic signed [9:0] bow;
    logic              at_end;

    int checks   = 0;
    int failures = 0;
    int seed     = 3;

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
    // phase model
    // ------------------------------------------------------------------------

    // The reference edge of residue r leads div by (true gain - gain) x r plus
    // (true bow - bow) x 4 r (1 - r) codes, less their means, which the loop
    // itself removes, plus a static offset and up to NOISE codes of noise.
    // div is early when that is positive. The residue changes on the falling
    // edge as the modulator's does, and the decision reaches the LMS
    // SAMPLER_LATENCY rising edges after its reference edge. It is random,
    // or the top of a 20-bit accumulator stepped by fraction as on a
    // channel with few residues, whose means are then ramp_mean and
    // shape_mean.
    real true_gain;
    real true_bow;
    real offset;
    real noise;
    real ramp_mean;
    real shape_mean;
    int  latency;
    int  fraction;
    bit  coincide;
    logic [19:0] accumulator = '0;
    logic decisions [8];

    function automatic real advance(int unsigned r);
        real x;
        x = real'(r) / 4096.0;
        return (true_gain - real'(gain) / 128.0) * (x - ramp_mean)
               + (true_bow - real'(bow) / 16.0) * (4.0 * x * (1.0 - x) - shape_mean)
               + offset + noise * ($itor($random(seed) % 1000) / 1000.0);
    endfunction

    always @(negedge clk_ref) begin
        accumulator  <= accumulator + 20'(fraction);
        code_residue <= fraction == 0 ? 12'($random(seed)) : accumulator[19:8];
    end

    always @(posedge clk_ref) begin
        for (int k = 7; k > 0; k--) decisions[k] <= decisions[k-1];
        decisions[0] <= advance(code_residue) > 0.0;
    end

    assign early = decisions[latency - 1];

    // ------------------------------------------------------------------------
    // one case
    // ------------------------------------------------------------------------

    task automatic run_case(input string name, input real gain_true, input real bow_true,
                            input int cycles, input bit expect_end);
        real gain_codes;
        real bow_codes;
        bit  ended;
        int  averaged;
        int  bow_peak;

        true_gain = gain_true;
        true_bow  = bow_true;
        @(posedge clk_ref);
        #1 {load, adapt} = 2'b10;
        @(posedge clk_ref);
        #1 check(gain == gain_start && bow == bow_start, $sformatf("%s: start values loaded", name));
        {load, adapt} = 2'b01;
        ended      = 1'b0;
        gain_codes = 0.0;
        bow_codes  = 0.0;
        averaged   = 0;
        bow_peak   = 0;

        // the coefficients wander by a few steps, so the last 8192 cycles
        // are averaged
        for (int k = 0; k < cycles; k++) begin
            @(posedge clk_ref);
            ended |= at_end;
            if (bow > bow_peak || -bow > bow_peak) bow_peak = bow < 0 ? -int'(bow) : int'(bow);
            if (k >= cycles - 8192) begin
                gain_codes += real'(gain) / 128.0;
                bow_codes  += real'(bow) / 16.0;
                averaged++;
            end
        end
        #1;
        gain_codes /= averaged;
        bow_codes  /= averaged;
        if (expect_end)
            check(ended && at_end, $sformatf("%s: coefficient end not flagged", name));
        else if (coincide) begin
            // only the delay at half a residue is defined, the bow's code
            // plus half the gain's
            check(!ended, $sformatf("%s: end flagged", name));
            check($abs((gain_codes - gain_true) / 2.0 + bow_codes - bow_true) < 0.25,
                  $sformatf("%s: gain %.3f and bow %.3f codes, true %.3f and %.3f", name,
                            gain_codes, bow_codes, gain_true, bow_true));
        end else begin
            check(!ended, $sformatf("%s: end flagged", name));
            check($abs(gain_codes - gain_true) < 0.25,
                  $sformatf("%s: gain %.3f codes, true %.3f", name, gain_codes, gain_true));
            check($abs(bow_codes - bow_true) < 0.25,
                  $sformatf("%s: bow %.3f codes, true %.3f", name, bow_codes, bow_true));
        end
        $display("case %-12s gain %.3f (true %.3f) bow %.3f (true %.3f) end %0d, largest bow %0d",
                 name, gain_codes, gain_true, bow_codes, bow_true, ended, bow_peak);
    endtask

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------

    real held_gain;

    // gain after one rescale from the present one, within one unit of the
    // exact ratio
    task automatic rescale_step(input bit up, input bit held, input string name);
        real from;
        real want;
        from = real'(gain);
        want = held ? from : up ? from * (1.0 + real'(CAL_OFFSET) / 1048576.0 / 28.7)
                                : from * (1.0 - real'(CAL_OFFSET) / 1048576.0 / 28.7);
        @(posedge clk_ref);
        #1 {rescale, rescale_up, hold} = {1'b1, up, held};
        @(posedge clk_ref);
        #1 {rescale, hold} = 2'b00;
        repeat (3) @(posedge clk_ref);
        #1 check($abs(real'(gain) - want) <= (held ? 0.0 : 1.0),
                 $sformatf("%s: gain %0d from %.0f, expected %.2f", name, gain, from, want));
        $display("case %-14s gain %0d from %.0f", name, gain, from);
    endtask

    initial begin
        // +latency=K feeds the decisions K edges late, to show that a
        // pairing one edge off does not converge
        if (!$value$plusargs("latency=%d", latency)) latency = SAMPLER_LATENCY;
        offset       = 0.0;
        noise        = 1.0;
        ramp_mean    = 0.5;
        shape_mean   = 2.0 / 3.0;
        fraction     = 0;
        coincide     = 1'b0;
        for (int k = 0; k < 8; k++) decisions[k] = 1'b0;
        #20 reset_n = 1'b1;
        check(gain == 16'(GAIN_RESET) && bow == 10'(BOW_RESET), "reset values");

        run_case("gain-up",      252.0,   0.0, 30000, 1'b0);
        run_case("gain-down",    226.0,   0.0, 30000, 1'b0);
        run_case("bow-up",       240.0,   6.0, 30000, 1'b0);
        run_case("bow-down",     240.0,  -9.0, 30000, 1'b0);
        run_case("both",         231.0,   4.5, 40000, 1'b0);

        // a static phase offset of a third of the noise must not bias either
        offset = 0.3;
        run_case("offset",       246.0,  -3.0, 40000, 1'b0);
        offset = 0.0;

        // ends of the coefficients raise at_end
        gain_start = 16'(GAIN_MAX - 256);
        run_case("gain-top",     470.0,   0.0, 3000, 1'b1);
        gain_start = 16'(GAIN_MIN + 256);
        run_case("gain-bottom",   40.0,   0.0, 3000, 1'b1);
        gain_start = 16'd30720;
        bow_start  = 10'(BOW_MAX - 16);
        run_case("bow-top",      240.0,  40.0, 3000, 1'b1);
        bow_start  = '0;

        // At a fraction of 1/2 the residues are 0 and 1/2, where the gain's
        // and the bow's regressors coincide. The gain of the slow corner
        // (42 % below GAIN_RESET) and of the fast corner (55 % above) must
        // be found with the bow left at its own, not at an end.
        fraction    = 524288;
        coincide    = 1'b1;
        accumulator = '0;
        ramp_mean   = 0.25;
        shape_mean  = 0.5;
        run_case("half-slow",    139.5,   0.0, 30000, 1'b0);
        accumulator = '0;
        run_case("half-fast",    372.0,   0.0, 30000, 1'b0);
        fraction    = 0;
        coincide    = 1'b0;
        ramp_mean   = 0.5;
        shape_mean  = 2.0 / 3.0;

        // hold and a stop of adaption freeze both coefficients
        true_gain = 260.0;
        @(posedge clk_ref);
        #1 hold = 1'b1;
        held_gain = gain;
        repeat (2000) @(posedge clk_ref);
        #1 check(gain == held_gain, "hold freezes the gain");
        {hold, adapt} = 2'b00;
        repeat (2000) @(posedge clk_ref);
        #1 check(gain == held_gain && !at_end, "no adaption keeps the gain");

        // The return from the start-up fraction moves the gain once by
        // CAL_OFFSET / 2^20 over N 28.7, up or down, and not under hold.
        gain_start = 16'd30720;
        bow_start  = 10'sd5;
        @(posedge clk_ref);
        #1 load = 1'b1;
        @(posedge clk_ref);
        #1 load = 1'b0;
        rescale_step(1'b1, 1'b0, "rescale-up");
        rescale_step(1'b0, 1'b0, "rescale-down");
        rescale_step(1'b1, 1'b1, "rescale-held");
        check(bow == 10'sd5, $sformatf("rescale leaves the bow (%0d)", bow));

        $display("dtc_lms_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
