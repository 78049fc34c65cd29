// =============================================================================
// band_search_tb.sv  band search against a counted oscillator model
// =============================================================================

`timescale 1ns / 1ps

module band_search_tb;

    import synth_pkg::*;

    localparam real PERIOD = 8.0;

    logic        clk_ref = 1'b0;
    logic        reset_n = 1'b0;
    logic        clear   = 1'b0;
    logic        start   = 1'b0;
    logic        preset_ready;
    logic [4:0]  nint;
    logic [19:0] frac;
    logic        count_start;
    logic [8:0]  count_length;
    logic        count_done;
    logic [9:0]  count_result;
    logic [3:0]  band;
    logic        busy;
    logic        done;
    logic        window;
    logic [9:0]  count = 10'd300;

    int checks   = 0;
    int failures = 0;

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    freq_count counter (
        .clk_ref, .reset_n, .clear, .start(count_start), .length(count_length), .count,
        .window, .done(count_done), .result(count_result)
    );

    band_search dut (
        .clk_ref, .reset_n, .clear, .start, .preset_ready, .nint, .frac, .count_start,
        .count_length, .count_done, .count_result, .band, .busy, .done
    );

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %.1f ns  %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // oscillator and counter model
    // ------------------------------------------------------------------------

    // Band b runs at top - b x step at the preset vtune, with an uneven step
    // so that no two pairs of bands are alike. The ripple counter adds
    // fvco / 4 counts a reference cycle while the window is high, and each
    // window may read one count more or less as the retimed window slips.
    real top_mhz;
    real step_mhz;
    real jitter;
    real counted;
    int  seed = 11;

    function automatic real band_mhz(int b);
        return top_mhz - step_mhz * b - 0.35 * b * b;
    endfunction

    always @(posedge clk_ref) begin
        if (window) begin
            counted = counted + band_mhz(band) / 4.0 / REFERENCE_MHZ;
            count   <= 10'($rtoi($floor(counted + jitter * (($random(seed) & 1) - 0.5))));
        end
    end

    // ------------------------------------------------------------------------
    // one search
    // ------------------------------------------------------------------------

    task automatic search(input string name, input real ratio, input real top, input real step,
                          input real slip);
        real target;
        real best;
        real chosen;
        int  nearest;
        int  cycles;

        top_mhz  = top;
        step_mhz = step;
        jitter   = slip;
        nint     = 5'($rtoi($floor(ratio)));
        frac     = 20'($rtoi((ratio - $floor(ratio)) * 1048576.0 + 0.5));
        target   = (real'(nint) + real'(frac) / 1048576.0) * REFERENCE_MHZ;

        nearest = 0;
        for (int b = 1; b < 16; b++)
            if ($abs(band_mhz(b) - target) < $abs(band_mhz(nearest) - target)) nearest = b;
        best = $abs(band_mhz(nearest) - target);

        @(posedge clk_ref);
        #1 start = 1'b1;
        @(posedge clk_ref);
        #1 start = 1'b0;
        cycles = 1;
        while (!done && cycles < 2000) begin
            @(posedge clk_ref);
            cycles++;
        end
        #1;
        chosen = $abs(band_mhz(band) - target);

        check(cycles < 2000, $sformatf("%s: no end of search", name));
        // one count of a fine window is 3.9 MHz, so a slipped reading may
        // pick the other band only when both lie within a count of equal
        check(chosen <= best + (slip > 0 ? 2.0 * 3.91 : 1.0e-6),
              $sformatf("%s: band %0d at %.1f MHz off, band %0d at %.1f MHz off", name,
                        band, chosen, nearest, best));
        $display("case %-14s N %.5f band %2d (nearest %2d) %.1f MHz off, %0d cycles", name,
                 ratio, band, nearest, chosen, cycles);
    endtask

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------

    assign preset_ready = 1'b1;

    initial begin
        counted = 300.0;
        jitter  = 0.0;
        nint    = 5'd28;
        frac    = '0;
        top_mhz = 3900.0;
        step_mhz = 36.0;
        #20 reset_n = 1'b1;
        #20;

        search("low-end",      28.000, 3900.0, 36.0, 0.0);
        search("middle",       28.500, 3900.0, 36.0, 0.0);
        search("top-end",      29.400, 3900.0, 36.0, 0.0);
        search("over-band-0",  29.900, 3700.0, 30.0, 0.0);
        search("under-band-15", 28.000, 4100.0, 30.0, 0.0);
        search("exact-band-0", 28.000, 3500.0, 30.0, 0.0);
        for (int k = 0; k < 24; k++)
            search($sformatf("sweep-%0d", k), 28.0 + 1.4 * k / 23.0, 3880.0 + 3.1 * k, 37.5, 0.0);
        for (int k = 0; k < 24; k++)
            search($sformatf("slipped-%0d", k), 28.0 + 1.4 * k / 23.0, 3880.0 + 3.1 * k, 37.5, 2.0);

        // a clear in the middle of a search stops it, and a new one runs
        @(posedge clk_ref);
        #1 start = 1'b1;
        @(posedge clk_ref);
        #1 start = 1'b0;
        repeat (200) @(posedge clk_ref);
        #1 clear = 1'b1;
        @(posedge clk_ref);
        #1 clear = 1'b0;
        check(!busy && !window, "clear stops the search and closes the window");
        search("after-clear", 28.7, 3900.0, 36.0, 0.0);

        $display("band_search_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
