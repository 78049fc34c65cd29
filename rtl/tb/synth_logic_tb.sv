// =============================================================================
// synth_logic_tb.sv  sequencer of the whole logic against a plant model
// =============================================================================

`timescale 1ns / 1ps

module synth_logic_tb;

    import synth_pkg::*;

    localparam real PERIOD = 8.0;
    localparam real VDD    = 1.2;
    localparam real VMID   = 0.479 * VDD;
    localparam real VLOW   = PRESET_LOW_FRACTION * VDD;
    localparam real VHIGH  = PRESET_HIGH_FRACTION * VDD;

    logic        clk_ref    = 1'b0;
    logic        rst_n;
    logic [3:0]  address    = '0;
    logic [15:0] write_data = '0;
    logic        write      = 1'b0;
    logic        read       = 1'b0;
    logic [9:0]  count      = 10'd100;
    logic        early      = 1'b0;
    logic        far        = 1'b0;
    logic        vtune_low  = 1'b0;
    logic        vtune_high = 1'b0;

    logic [15:0] read_data;
    logic        locked;
    logic        cal_fail;
    logic        regulator_en;
    logic [3:0]  band;
    logic [5:0]  icp;
    logic [5:0]  trim;
    logic        preset;
    logic [3:0]  preset_code;
    logic        pump_enable;
    logic        window;
    logic [1:0]  s;
    logic [8:0]  code;

    int checks   = 0;
    int failures = 0;
    int seed     = 17;
    int cycle    = 0;

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    synth_logic dut (.*);

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %.1f ns  %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // plant
    // ------------------------------------------------------------------------

    // Band b runs at 3900 - 37.5 b MHz with vtune at vmid, and moves by kvco
    // (MHz/V, negative) off it. A preset sets vtune to its level at once. Once the
    // modulator has run for acquire_cycles the loop is taken as locked at the
    // channel: vtune then sits where the band gives the channel, the divider
    // delivers PROGRAM_COUNT prescaler cycles a reference cycle, and the
    // sampler gives random signs, early with probability early_share. Before
    // that, the sign holds for 200 cycles at a time, beyond LOCK_RUN, as in
    // a loop still pulling in. A divider that miscounts adds count_offset a
    // window whenever the modulator runs. The far arbiter's flag is
    // force_far.
    real kvco        = -115.0;
    real early_share = 0.5;
    int  acquire_cycles = 400;
    int  count_offset   = 0;
    bit  force_early    = 1'b0;
    bit  force_high     = 1'b0;
    bit  force_far      = 1'b0;
    int  running        = 0;
    real counted        = 100.0;
    real channel_mhz;
    real vtune;
    real rate;

    function automatic real band_mhz(int b);
        return 3900.0 - 37.5 * b;
    endfunction

    function automatic real level(int code);
        return VLOW + code * (VHIGH - VLOW) / 15.0;
    endfunction

    always @(posedge clk_ref) begin
        cycle++;
        running = dut.modulator_run ? running + 1 : 0;

        if (preset) vtune = level(preset_code);
        else if (running > acquire_cycles)
            vtune = VMID + (channel_mhz - band_mhz(band)) / kvco;

        if (running > acquire_cycles)
            rate = PROGRAM_COUNT + real'(count_offset) / BAND_FINE_WINDOW;
        else if (running > 0)
            rate = PROGRAM_COUNT * (band_mhz(band) + kvco * (vtune - VMID)) / channel_mhz
                   + real'(count_offset) / BAND_FINE_WINDOW;
        else
            rate = (band_mhz(band) + kvco * (vtune - VMID)) / COUNT_PRESCALER / REFERENCE_MHZ;

        if (window) begin
            counted = counted + rate;
            count   <= 10'($rtoi($floor(counted)));
        end

        vtune_low  <= vtune < 0.38;
        vtune_high <= vtune > 0.77 || force_high;
        far        <= force_far;

        if (force_early)
            early <= 1'b1;
        else if (running > acquire_cycles)
            early <= ($itor($random(seed) & 1023) / 1024.0) < early_share;
        else
            early <= (cycle / 200) % 2 == 1;
    end

    // ------------------------------------------------------------------------
    // state log
    // ------------------------------------------------------------------------

    int entered [8];
    logic [2:0] last_state = 3'd0;
    int  swallow_during_counts = 0;
    int  pump_mismatches       = 0;
    int  release_mismatches    = 0;
    int  kvco_counts_made      = 0;
    int  in_state              = 0;
    int  pumping_edges         = 0;
    int  fraction_mismatches   = 0;
    int  adapt_mismatches      = 0;

    int edges = 0;

    always @(negedge clk_ref) begin
        edges++;
        if (dut.state != last_state) begin
            entered[dut.state] = edges;
            in_state = 0;
            if ($test$plusargs("trace")) $display("%0d: state %0d -> %0d", edges, last_state, dut.state);
        end
        in_state++;
        last_state = dut.state;
        if ($test$plusargs("trace") && dut.count_done && dut.state >= 3'd2)
            $display("%0d: count %0d band %0d vtune %.3f", edges, dut.count_result, band, vtune);
        if ((dut.state == 3'd2 || dut.state == 3'd3) && s != 2'd0) swallow_during_counts++;
        if (dut.kvco_count_start) kvco_counts_made++;

        // The pump runs only from ACQUIRE on, and is on after the
        // modulator's reset and synchroniser (three cycles into ACQUIRE).
        #1;
        if (pump_enable && dut.state < 3'd4) pump_mismatches++;
        if (!pump_enable && dut.state >= 3'd4 && in_state > 3) pump_mismatches++;

        // pump_enable rises one falling edge before the modulator's first
        // step, which writes S of that step and the code of residue 0
        pumping_edges = pump_enable ? pumping_edges + 1 : 0;
        if (pumping_edges == 1 && (s != 2'd0 || dut.modulator.residue != '0))
            release_mismatches++;
        if (pumping_edges == 2
            && (s != 2'(dut.step_nint - 5'd28) || code != dut.offset || dut.code_residue != '0))
            release_mismatches++;
        if (!pump_enable && s != 2'd0) release_mismatches++;

        // the modulator runs CAL_OFFSET towards the middle on a near-integer
        // channel until calibration ends, and on the channel's own fraction
        // from SETTLE on
        if (dut.state >= 3'd4 && dut.step_frac != expected_fraction(dut.state)) fraction_mismatches++;

        // the LMS adapts with the trim from its start, and in lock off the
        // near-integer channels
        if (dut.adapt != expected_adapt(dut.state)) adapt_mismatches++;
    end

    // ------------------------------------------------------------------------
    // register port
    // ------------------------------------------------------------------------

    task automatic write_register(input int where, input int value);
        @(posedge clk_ref);
        #1 {address, write_data, write} = {4'(where), 16'(value), 1'b1};
        @(posedge clk_ref);
        #1 write = 1'b0;
    endtask

    task automatic read_register(input int where, output int value);
        @(posedge clk_ref);
        #1 {address, read} = {4'(where), 1'b1};
        @(posedge clk_ref);
        #1 read = 1'b0;
        value = read_data;
    endtask

    task automatic set_channel(input real ratio);
        int n;
        int f;
        n = $rtoi($floor(ratio));
        f = $rtoi((ratio - n) * 1048576.0 + 0.5);
        write_register(ADDRESS_NINT, n);
        write_register(ADDRESS_FRAC_LOW, f & 16'hFFFF);
        write_register(ADDRESS_FRAC_HIGH, f >> 16);
        write_register(ADDRESS_CONTROL, (1 << CONTROL_ENABLE) | (1 << CONTROL_APPLY));
        channel_mhz = (n + f / 1048576.0) * REFERENCE_MHZ;
        @(posedge clk_ref);
        #1;
    endtask

    function automatic bit near(input real ratio);
        int f;
        f = $rtoi((ratio - $floor(ratio)) * 1048576.0 + 0.5);
        return f < CAL_NEAR || f > 1048576 - CAL_NEAR;
    endfunction

    // +cal_offset=K expects the start-up fraction K away from the channel's
    // (a negative K to the outside), to show that the check sees the side
    int cal_offset;

    function automatic int expected_fraction(input logic [2:0] state);
        int f;
        f = dut.frac;
        if (!(f < CAL_NEAR || f > 1048576 - CAL_NEAR) || state > 3'd5) return f;
        return (f < 524288 ? f + cal_offset : f - cal_offset) & 20'hFFFFF;
    endfunction

    function automatic bit expected_adapt(input logic [2:0] state);
        int f;
        f = dut.frac;
        case (state)
            3'd4:    return dut.lock_enable;
            3'd5:    return 1'b1;
            3'd6:    return !(f < CAL_NEAR || f > 1048576 - CAL_NEAR);
            default: return 1'b0;
        endcase
    endfunction

    task automatic wait_state(input int target, input int limit, input string what);
        int waited;
        waited = 0;
        while (dut.state != 3'(target) && waited < limit) begin
            @(posedge clk_ref);
            waited++;
        end
        check(dut.state == 3'(target), $sformatf("%s: state %0d after %0d cycles, expected %0d",
                                                 what, dut.state, waited, target));
    endtask

    // ------------------------------------------------------------------------
    // expected band and icp
    // ------------------------------------------------------------------------

    function automatic int nearest_band(real target);
        int best;
        best = 0;
        for (int b = 1; b < 16; b++)
            if ($abs(band_mhz(b) - target) < $abs(band_mhz(best) - target)) best = b;
        return best;
    endfunction

    function automatic real kvco_counts(real kvco_mhz);
        return -kvco_mhz * (VHIGH - VLOW) * KVCO_WINDOW / COUNT_PRESCALER / REFERENCE_MHZ;
    endfunction

    // target pump current in uA, and the current of a code by the pump's own law
    function automatic real ideal_current(real ratio, real kvco_mhz);
        return real'(ICP_LOOP_PRODUCT_X16) / 16.0 * ICP_UNIT_UA / ICP_RANGE_LOW * ratio
               / kvco_counts(kvco_mhz);
    endfunction

    // local Kvco over the chord's at a place in the chord, from the package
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

    function automatic real shape_at(real place);
        int  index;
        real step;
        place = place < 0.0 ? 0.0 : place > 1.0 ? 1.0 : place;
        index = $rtoi($floor(place * 8.0));
        if (index >= 8) return real'(shape_point(8)) / (1 << KVCO_SHAPE_FRACTION);
        step = place * 8.0 - index;
        return ((1.0 - step) * shape_point(index) + step * shape_point(index + 1))
               / (1 << KVCO_SHAPE_FRACTION);
    endfunction

    function automatic real code_current(int code);
        return 0.844 * (22 + code % 32) * (code >= 32 ? 40.0 / 16.0 : 1.0);
    endfunction

    function automatic int nearest_code(real target);
        int best;
        best = 0;
        for (int code = 1; code < 64; code++)
            if ($abs(code_current(code) - target) < $abs(code_current(best) - target)) best = code;
        return best;
    endfunction

    // ------------------------------------------------------------------------
    // one start from reset to lock
    // ------------------------------------------------------------------------

    task automatic lock_from_start(input string name, input real ratio, input real kvco_mhz);
        real current;
        real spread;
        real place;
        real least;
        real most;
        int  value;
        int  start;

        kvco = kvco_mhz;
        @(posedge clk_ref);
        #1 rst_n = 1'b0;
        #2 rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        for (int k = 0; k < 8; k++) entered[k] = -1;
        swallow_during_counts = 0;
        pump_mismatches       = 0;
        release_mismatches    = 0;
        fraction_mismatches   = 0;
        adapt_mismatches      = 0;
        kvco_counts_made      = 0;
        start = edges;
        set_channel(ratio);
        wait_state(6, 6000, {name, ": lock"});

        // the pins follow the state one cycle later
        @(posedge clk_ref);
        #1;

        check(entered[1] >= 0 && entered[2] > entered[1] && entered[3] > entered[2]
              && entered[4] > entered[3] && entered[5] > entered[4] && entered[6] > entered[5],
              $sformatf("%s: states in order, entered at %0d %0d %0d %0d %0d %0d", name,
                        entered[1], entered[2], entered[3], entered[4], entered[5], entered[6]));
        check(entered[2] - entered[1] == REGULATOR_START,
              $sformatf("%s: regulator start %0d cycles", name, entered[2] - entered[1]));
        if (near(ratio))
            check(entered[5] - entered[4] == ACQUIRE_SETTLE
                  && entered[7] - entered[5] == CAL_START_CYCLES && entered[6] > entered[7],
                  $sformatf("%s: calibration from %0d cycles into acquisition, %0d cycles on the start-up fraction, SETTLE at %0d",
                            name, entered[5] - entered[4], entered[7] - entered[5], entered[7]));
        else
            check(entered[6] - entered[5] == CALIBRATE_CYCLES && entered[7] < 0,
                  $sformatf("%s: calibration %0d cycles", name, entered[6] - entered[5]));
        check(adapt_mismatches == 0,
              $sformatf("%s: LMS adaption off its states %0d times", name, adapt_mismatches));
        check(fraction_mismatches == 0,
              $sformatf("%s: modulator fraction off the channel's %0d times", name,
                        fraction_mismatches));
        check(swallow_during_counts == 0, $sformatf("%s: S not held at 0 while counting", name));
        check(pump_mismatches == 0, $sformatf("%s: pump_enable off the state %0d times", name,
                                              pump_mismatches));
        check(release_mismatches == 0 && kvco_counts_made == 2,
              $sformatf("%s: %0d release mismatches, %0d Kvco counts", name, release_mismatches,
                        kvco_counts_made));
        check(band == 4'(nearest_band(channel_mhz)),
              $sformatf("%s: band %0d, nearest %0d", name, band, nearest_band(channel_mhz)));

        // Each of the two counts can be one off as the window meets the
        // prescaler's phase, so the Kvco count is good to two counts, the
        // lock point's place in the chord to two counts and the logic's cut,
        // and the code must lie between the codes for the extremes.
        place   = (VMID + (channel_mhz - band_mhz(band)) / kvco_mhz - VLOW) / (VHIGH - VLOW);
        spread  = 2.0 / kvco_counts(kvco_mhz);
        least   = shape_at(place);
        most    = shape_at(place);
        for (int side = -1; side <= 1; side += 2) begin
            real other;
            other = shape_at(place + side * (spread + 1.0 / (1 << KVCO_PLACE_BITS)));
            if (other < least) least = other;
            if (other > most)  most  = other;
        end
        current = ideal_current(ratio, kvco_mhz) / shape_at(place);
        check(icp >= 6'(nearest_code(ideal_current(ratio, kvco_mhz) / (1.0 + spread) / most))
              && icp <= 6'(nearest_code(ideal_current(ratio, kvco_mhz) / (1.0 - spread) / least)),
              $sformatf("%s: icp %0d, ideal %.2f uA at place %.3f, nearest code %0d", name, icp,
                        current, place, nearest_code(current)));
        check(locked && regulator_en && pump_enable && !preset && !cal_fail,
              $sformatf("%s: outputs in lock", name));

        read_register(ADDRESS_BAND, value);
        check(value == band, $sformatf("%s: band register %0d", name, value));
        read_register(ADDRESS_ICP, value);
        check(value == icp, $sformatf("%s: icp register %0d", name, value));
        read_register(ADDRESS_STATUS, value);
        check(value == 16'h000E, $sformatf("%s: status register %h", name, value));

        $display("case %-14s N %.4f Kvco %4.0f MHz/V band %2d icp %2d (%5.2f uA, ideal %5.2f) kvco count %0d, locked after %.2f us (search %.2f us, Kvco %.2f us)",
                 name, ratio, kvco_mhz, band, icp, code_current(icp), current, dut.kvco_count,
                 (entered[6] - start) * PERIOD / 1000.0, (entered[3] - entered[2]) * PERIOD / 1000.0,
                 (entered[4] - entered[3]) * PERIOD / 1000.0);
    endtask

    // ------------------------------------------------------------------------
    // channel write while locked
    // ------------------------------------------------------------------------

    // A write inside the band's kept chord goes straight to the lock-point
    // preset; any other goes to band search with the regulators on, and
    // counts only a band with no kept counts.
    task automatic channel_write(input string name, input real ratio, input bit search,
                                 input int counts);
        int start;
        for (int k = 0; k < 8; k++) entered[k] = -1;
        kvco_counts_made   = 0;
        release_mismatches = 0;
        start = edges;
        set_channel(ratio);
        @(posedge clk_ref);
        #1 check(!locked && dut.state == (search ? 3'd2 : 3'd3),
              $sformatf("%s: state %0d after the apply", name, dut.state));
        wait_state(6, 6000, {name, ": lock"});
        check(entered[1] < 0 && (entered[2] >= 0) == search && kvco_counts_made == counts
              && regulator_en && release_mismatches == 0,
              $sformatf("%s: entered START %0d, SEARCH %0d, %0d Kvco counts, %0d release mismatches",
                        name, entered[1], entered[2], kvco_counts_made, release_mismatches));
        check(band == 4'(nearest_band(channel_mhz)),
              $sformatf("%s: band %0d, nearest %0d", name, band, nearest_band(channel_mhz)));
        $display("case %-14s N %.4f band %2d icp %2d, locked %.2f us after the write", name, ratio,
                 band, icp, (entered[6] - start) * PERIOD / 1000.0);
    endtask

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------

    int value;
    int held;

    initial begin
        if (!$value$plusargs("cal_offset=%d", cal_offset)) cal_offset = CAL_OFFSET;
        #0.5 rst_n = 1'b0;
        #20  rst_n = 1'b1;
        #20;

        // idle until enabled
        repeat (50) @(posedge clk_ref);
        #1 check(dut.state == 3'd0 && !regulator_en && !locked, "idle after reset");

        // ------------------------------------------------------------------
        // starts at both ends of N and of Kvco
        // ------------------------------------------------------------------
        lock_from_start("nominal",    28.70, -115.0);
        lock_from_start("low-n",      28.02, -160.0);
        lock_from_start("high-n",     29.38,  -80.0);
        lock_from_start("steep",      28.45, -175.0);
        lock_from_start("shallow",    29.05,  -75.0);

        // ------------------------------------------------------------------
        // channel writes: inside the chord, to a new band, back to a kept band
        // ------------------------------------------------------------------
        channel_write("in-chord",  29.05 + 0.08, 1'b0, 0);
        channel_write("new-band",  29.05 - 0.30, 1'b1, 2);
        channel_write("kept-band", 29.05, 1'b1, 0);

        // ------------------------------------------------------------------
        // a run of one sign in lock is kept, the far flag held restarts
        // ------------------------------------------------------------------
        @(posedge clk_ref);
        #1 force_early = 1'b1;
        repeat (3 * LOCK_RUN) @(posedge clk_ref);
        #1 check(locked && dut.state == 3'd6, $sformatf("sign run: state %0d after %0d cycles",
                                                       dut.state, 3 * LOCK_RUN));
        force_early = 1'b0;

        force_far = 1'b1;
        repeat (LOSS_CYCLES - 2) @(posedge clk_ref);
        force_far = 1'b0;
        repeat (8) @(posedge clk_ref);
        #1 check(locked, "a far flag held for fewer than LOSS_CYCLES keeps lock");

        @(posedge clk_ref);
        #1 force_far = 1'b1;
        held = 0;
        while (locked && held < LOSS_CYCLES + 100) begin
            @(posedge clk_ref);
            held++;
        end
        #1 check(!locked && dut.state == 3'd2 && regulator_en,
                 $sformatf("far flag: state %0d after %0d cycles", dut.state, held));
        check(held >= LOSS_CYCLES && held <= LOSS_CYCLES + SAMPLER_LATENCY + 4,
              $sformatf("far flag: lock dropped after %0d cycles", held));
        force_far = 1'b0;
        wait_state(6, 6000, "relock after the far flag");

        // ------------------------------------------------------------------
        // a window flag in lock restarts
        // ------------------------------------------------------------------
        @(posedge clk_ref);
        #1 force_high = 1'b1;
        repeat (5) @(posedge clk_ref);
        #1 check(!locked && dut.state == 3'd2, "vtune_high in lock restarts");
        force_high = 1'b0;
        wait_state(6, 6000, "relock after vtune_high");

        // ------------------------------------------------------------------
        // acquisition time-out and a count error
        // ------------------------------------------------------------------
        acquire_cycles = 100000;
        set_channel(28.70);
        wait_state(4, 6000, "acquire without lock");
        held = cycle;
        wait_state(2, ACQUIRE_TIMEOUT + 10, "time-out");
        check(cycle - held >= ACQUIRE_TIMEOUT && cycle - held <= ACQUIRE_TIMEOUT + 2,
              $sformatf("time-out after %0d cycles", cycle - held));

        acquire_cycles = 400;
        count_offset   = COUNT_TOLERANCE + 1;
        wait_state(4, 6000, "acquire with a count error");
        held = cycle;
        wait_state(2, ACQUIRE_TIMEOUT + 10, "count error holds off lock");
        check(cycle - held >= ACQUIRE_TIMEOUT, "no calibration with a count error");
        count_offset = -COUNT_TOLERANCE;
        wait_state(6, 6000, "lock with a count at the tolerance");

        count_offset = COUNT_TOLERANCE;
        set_channel(28.70);
        wait_state(5, 6000, "calibration");
        count_offset = -COUNT_TOLERANCE - 1;
        wait_state(2, 300, "count error in calibration restarts");
        count_offset = 0;
        wait_state(6, 6000, "relock after count error");

        // ------------------------------------------------------------------
        // a sampler offset that the trim cannot reach raises cal_fail
        // ------------------------------------------------------------------
        check(!cal_fail, "no cal_fail before the offset");
        early_share = 0.75;
        held = 0;
        while (!cal_fail && held < 16000) begin
            @(posedge clk_ref);
            held++;
        end
        #1 check(cal_fail && trim == 6'(TRIM_MAX), $sformatf("cal_fail %0d with trim %0d", cal_fail, trim));
        read_register(ADDRESS_STATUS, value);
        check(value[4], "cal_fail in the status register");
        $display("case %-14s trim reached %0d after %.1f us, cal_fail %0d", "sampler-offset", trim,
                 held * PERIOD / 1000.0, cal_fail);
        early_share = 0.5;

        // ------------------------------------------------------------------
        // held coefficients take a written start value at once
        // ------------------------------------------------------------------
        write_register(ADDRESS_CONTROL, (1 << CONTROL_ENABLE) | (1 << CONTROL_LMS_HOLD));
        write_register(ADDRESS_GAIN, 31000);
        write_register(ADDRESS_BOW, -37);
        repeat (40) @(posedge clk_ref);
        read_register(ADDRESS_GAIN_NOW, value);
        check(value == 31000, $sformatf("gain after a write %0d", value));
        read_register(ADDRESS_BOW_NOW, value);
        check(16'(value) == 16'(-37), $sformatf("bow after a write %0d", value));
        read_register(ADDRESS_CONTROL, value);
        check(value == ((1 << CONTROL_ENABLE) | (1 << CONTROL_LMS_HOLD)), $sformatf("control %h", value));

        // ------------------------------------------------------------------
        // disable returns to idle
        // ------------------------------------------------------------------
        write_register(ADDRESS_CONTROL, 0);
        repeat (2) @(posedge clk_ref);
        #1 check(dut.state == 3'd0 && !regulator_en && !locked && !cal_fail, "disable returns to idle");

        $display("synth_logic_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
