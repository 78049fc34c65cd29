// =============================================================================
// dsm_tb.sv  self-checking testbench of the modulator
// =============================================================================

`timescale 1ns / 1ps

module dsm_tb;

    localparam real PERIOD = 8.0;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic [4:0]  nint    = 5'd28;
    logic [19:0] frac    = '0;
    logic [15:0] gain    = 16'd30720;
    logic [8:0]  offset  = 9'd375;
    logic signed [9:0] bow = '0;
    logic [1:0]  s;
    logic [8:0]  code;
    logic [11:0] code_residue;
    logic [19:0] residue;
    logic        running;

    int checks   = 0;
    int failures = 0;

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    dsm dut (.*);

    // ------------------------------------------------------------------------
    // helpers
    // ------------------------------------------------------------------------

    // Reduction XOR stands in for $isunknown, which misreads concatenations
    // of nets in this Icarus version.
    function automatic bit known(input logic [63:0] value);
        return (^value) !== 1'bx;
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %.1f ns  %s", $realtime, what);
        end
    endtask

    // Exact delay in codes for a residue, worked in reals so that it does not
    // share the fixed-point arithmetic of the design. The bow's parabola is
    // taken from 8 bits of the residue, as the design defines it.
    function automatic real exact_delay(int unsigned r, int unsigned g, int b);
        real top;
        real coarse;
        top    = real'(r >> 8) / 4096.0;
        coarse = real'(r >> 12) / 256.0;
        return (real'(g) / 128.0) * top + (real'(b) / 16.0) * 4.0 * coarse * (1.0 - coarse);
    endfunction

    // Expected code with first-order error feedback: the fraction dropped by
    // the floor is carried to the next step, starting from one half.
    real carried;

    function automatic int expected_code(int unsigned r, int unsigned g, int unsigned o, int b);
        real total;
        int  value;
        total   = exact_delay(r, g, b) + carried;
        carried = total - $floor(total);
        value   = int'(o) - int'($floor(total));
        return (value < 0) ? 0 : (value > 511) ? 511 : value;
    endfunction

    task automatic restart();
        @(posedge clk_ref);
        #1 rst_n = 1'b0;
        #1 check(s === 2'd0 && code === 9'd0 && residue === 20'd0, "asynchronous reset values");
        @(posedge clk_ref);
        #1 rst_n = 1'b1;
        repeat (2) begin
            @(negedge clk_ref);
            #0.1 check(s === 2'd0 && code === 9'd0 && residue === 20'd0, "held during synchroniser");
        end
    endtask

    // ------------------------------------------------------------------------
    // one case: ratio, pairing and phase
    // ------------------------------------------------------------------------

    // The swallow count of step k is written on falling edge k and its code on
    // edge k + 1. The phase of divider edge k against its average, in DTC
    // codes, is gain x (carries - k x frac), and the reference delay must
    // follow it to within the code rounding for every k.
    task automatic run_case(input string name, input int unsigned n, input int unsigned f,
                            input int unsigned g, input int unsigned o, input int b, input int steps);
        int unsigned r_model;
        int unsigned r_before;
        longint      carries;
        int          sum_s;
        int          carry;
        int          s_expected;
        int          code_expected;
        int          clamped;
        real         phase;
        real         phase_min;
        real         phase_max;
        real         ratio;
        real         target;
        real         error;
        real         error_sum;
        real         error_min;
        real         error_max;
        real         sum_min;
        real         sum_max;

        nint = 5'(n); frac = 20'(f); gain = 16'(g); offset = 9'(o); bow = 10'(b);
        restart();

        carried   = 0.5;
        error_sum = 0.0;
        error_min = 1.0e9;
        error_max = -1.0e9;
        sum_min   = 1.0e9;
        sum_max   = -1.0e9;

        r_model   = 0;
        carries   = 0;
        sum_s     = 0;
        clamped   = real'(o) < real'(g) / 128.0;
        phase_min = 1.0e9;
        phase_max = -1.0e9;

        for (int k = 1; k <= steps; k++) begin
            @(negedge clk_ref);
            #0.1;

            r_before = r_model;
            carry    = (r_model + f) >> 20;
            r_model  = (r_model + f) & 32'hFFFFF;
            carries += carry;

            s_expected    = int'(n) - 28 + carry;
            code_expected = expected_code(r_before, g, o, b);

            check(known({s, code, residue}), $sformatf("%s: unknown output at step %0d", name, k));
            check(s == 2'(s_expected), $sformatf("%s: step %0d S %0d, expected %0d", name, k, s, s_expected));
            check(code == 9'(code_expected),
                  $sformatf("%s: step %0d code %0d, expected %0d", name, k, code, code_expected));
            check(residue == 20'(r_model), $sformatf("%s: step %0d residue", name, k));
            check(code_residue == 12'(r_before >> 8), $sformatf("%s: step %0d code residue", name, k));
            sum_s += s;

            // The shaped error of each code against the exact delay lies
            // within one code, and its running sum within half a code.
            if (!clamped) begin
                error      = (real'(o) - real'(code)) - exact_delay(r_before, g, b);
                error_sum += error;
                if (error < error_min) error_min = error;
                if (error > error_max) error_max = error;
                if (error_sum < sum_min) sum_min = error_sum;
                if (error_sum > sum_max) sum_max = error_sum;
            end

            // code on this edge belongs to step k - 1
            if (k > 1) begin
                phase = (real'(g) / 128.0) * (real'(carries - carry) - real'(k - 1) * real'(f) / 1048576.0)
                        - (real'(code) - real'(o)) - (exact_delay(r_before, 0, b));
                if (phase < phase_min) phase_min = phase;
                if (phase > phase_max) phase_max = phase;
            end
        end

        ratio  = 28.0 + real'(sum_s) / real'(steps);
        target = real'(n) + real'(f) / 1048576.0;
        check(sum_s == (int'(n) - 28) * steps + int'(carries),
              $sformatf("%s: S sum %0d", name, sum_s));
        check(ratio - target < 1.0 / steps && target - ratio < 1.0 / steps,
              $sformatf("%s: average ratio %.6f, expected %.6f", name, ratio, target));
        if (!clamped) begin
            check(phase_max - phase_min < 2.2,
                  $sformatf("%s: phase spread %.3f codes", name, phase_max - phase_min));
            check(error_min > -1.0 && error_max < 1.0,
                  $sformatf("%s: code error %.3f to %.3f codes", name, error_min, error_max));
            check(sum_min >= -0.5 && sum_max <= 0.5,
                  $sformatf("%s: summed code error %.3f to %.3f codes", name, sum_min, sum_max));
        end
        $display("case %-12s N %.6f measured %.6f  phase spread %.3f codes  summed error %.3f to %.3f",
                 name, target, ratio, clamped ? 0.0 : phase_max - phase_min,
                 clamped ? 0.0 : sum_min, clamped ? 0.0 : sum_max);
    endtask

    // ------------------------------------------------------------------------
    // reset in the middle of a run
    // ------------------------------------------------------------------------

    task automatic reset_case();
        int first;

        nint = 5'd28; frac = 20'h80000; gain = 16'd30720; offset = 9'd375; bow = '0;
        restart();
        repeat (7) @(negedge clk_ref);

        #2.3 rst_n = 1'b0;
        #0.1 check(s === 2'd0 && code === 9'd0 && residue === 20'd0, "reset between edges");
        #3.0 rst_n = 1'b1;

        first = 0;
        for (int k = 1; k <= 4; k++) begin
            @(negedge clk_ref);
            #0.1;
            if (first == 0 && residue != 0) first = k;
        end
        check(first == 3, $sformatf("first step after release on falling edge %0d, expected 3", first));
        carried = 0.5;
        check(code == 9'(expected_code(32'h80000, 30720, 375, 0)), "code after restart");
    endtask

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------

    // The reset is low from time zero and its first falling clock edge at
    // 8 ns must clear every output.
    initial begin
        rst_n = 1'b0;
        #10;
        check(s === 2'd0 && code === 9'd0 && residue === 20'd0, "reset values at start");
        #10;

        run_case("half",        28, 20'h80000, 30720, 375,    0, 4096);
        run_case("integer",     28, 20'h00000, 30720, 375,    0, 1024);
        run_case("top",         29, 20'h66666, 30720, 375,    0, 4096);
        run_case("almost-29",   28, 20'hFFFFF, 26000, 300,    0, 4096);
        run_case("near-int",    28, 20'h00CCD, 40000, 511,    0, 8192);
        run_case("odd",         29, 20'h2B7E1, 21333, 260,    0, 4096);
        run_case("clamped",     28, 20'h80000, 30720, 100,    0, 1024);
        run_case("bow-up",      28, 20'h5A3D7, 30000, 400,   96, 4096);
        run_case("bow-down",    29, 20'h1E0F3, 28000, 300, -160, 4096);
        reset_case();

        $display("dsm_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
