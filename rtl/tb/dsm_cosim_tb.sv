// =============================================================================
// dsm_cosim_tb.sv  reset and register test of the co-simulation top
// =============================================================================

`timescale 1ns / 1ps

module dsm_cosim_tb;

    localparam real PERIOD = 8.0;

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b1;
    logic       early   = 1'b0;
    logic [1:0] s;
    logic [8:0] code;
    logic [3:0] band;
    logic [4:0] icp;
    logic [5:0] trim;
    logic       preset;

    int checks   = 0;
    int failures = 0;

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    // early toggles every third rising edge so that the log shows both signs
    int rising = 0;
    always @(posedge clk_ref) begin
        rising++;
        early <= rising % 3 == 0;
    end

    dsm_cosim dut (.*);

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

    // ------------------------------------------------------------------------
    // expected registers
    // ------------------------------------------------------------------------

    // A run with +registers=custom passes the custom values as plusargs too,
    // and a run without plusargs must leave the parameter values.
    typedef struct packed {
        int nint, frac, gain, offset, band, icp, trim, preset;
    } registers_t;

    localparam registers_t DEFAULTS = '{28, 524288, 30720, 375, 8, 16, 32, 0};
    localparam registers_t CUSTOM   = '{29, 419430, 28000, 400, 5, 21, 3, 1};

    registers_t expected;
    string      set;
    int         warmup;

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("registers=%s", set)) set = "defaults";
        expected = (set == "custom") ? CUSTOM : DEFAULTS;

        if (!$value$plusargs("warmup=%d", warmup)) warmup = 0;

        #0.1;
        check(known({s, code, band, icp, trim, preset}), "unknown output after power-on reset");
        if (warmup == 0)
            check(s == 2'd0 && code == 9'd0, "modulator reset values");
        else
            check(dut.modulator.running && dut.residue == 20'((warmup * longint'(expected.frac)) % (1 << 20)),
                  $sformatf("%0d steps of warm-up", warmup));

        #20;
        check({band, icp, trim, preset} == {4'(expected.band), 5'(expected.icp), 6'(expected.trim),
                                          1'(expected.preset)},
              $sformatf("static outputs band %0d icp %0d trim %0d preset %0d", band, icp, trim, preset));
        check({dut.nint, dut.frac, dut.gain, dut.offset} ==
              {5'(expected.nint), 20'(expected.frac), 16'(expected.gain), 9'(expected.offset)},
              "modulator registers");

        repeat (40) begin
            @(negedge clk_ref);
            #0.1 check(known({s, code, band, icp, trim, preset}), "unknown output while running");
        end

        // pin reset
        #1.7 rst_n = 1'b0;
        #0.1 check(s === 2'd0 && code === 9'd0, "pin reset");
        #5   rst_n = 1'b1;

        repeat (20) begin
            @(negedge clk_ref);
            #0.1 check(known({s, code, band, icp, trim, preset}), "unknown output after pin reset");
        end

        $display("dsm_cosim_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
