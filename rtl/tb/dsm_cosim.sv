// =============================================================================
// dsm_cosim.sv  modulator and registers for ngspice co-simulation
// =============================================================================

`timescale 1ns / 1ps

module dsm_cosim (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       early,
    output logic [1:0] s,
    output logic [8:0] code,
    output logic [3:0] band,
    output logic [4:0] icp,
    output logic [5:0] trim,
    output logic       preset
);

    logic [4:0]  nint;
    logic [19:0] frac;
    logic [15:0] gain;
    logic [8:0]  offset;
    logic [19:0] residue;
    logic [11:0] code_residue;

    // ------------------------------------------------------------------------
    // power-on reset and warm-up
    // ------------------------------------------------------------------------

    // The reset pulse is placed after the time-zero processes have started,
    // because the port values that ngspice deposits at start raise no event.
    logic power_on;
    logic reset_n;

    // +warmup=K takes the synchroniser and K modulator steps on a burst of
    // 1 ps clock cycles from 5 ps, so that a run started in lock has S of
    // step K and the code of step K-1 before the first clk_ref edge. The burst
    // starts and ends at the level of clk_ref, which must hold still meanwhile.
    logic clk_dsm;
    logic warm_clock;
    logic warming = 1'b0;
    int   warmup;

    initial begin
        if (!$value$plusargs("warmup=%d", warmup)) warmup = 0;

        #0     power_on = 1'b0;
        #0.001 power_on = 1'b1;

        if (warmup > 0) begin
            #0.004;
            warm_clock = clk_ref;
            warming    = 1'b1;
            repeat (2 * (warmup + 2)) #0.001 warm_clock = ~warm_clock;
            #0.001;
            if (clk_ref !== warm_clock) begin
                $display("dsm_cosim: clk_ref moved during the warm-up burst");
                $fatal(1);
            end
            warming = 1'b0;
        end
    end

    assign reset_n = power_on & rst_n;
    assign clk_dsm = warming ? warm_clock : clk_ref;

    // ------------------------------------------------------------------------
    // blocks
    // ------------------------------------------------------------------------

    loop_regs registers (
        .nint, .frac, .gain, .offset, .band, .icp, .trim, .preset
    );

    dsm modulator (
        .clk_ref(clk_dsm), .rst_n(reset_n), .nint, .frac, .gain, .bow(10'sd0), .offset,
        .s, .code, .code_residue, .residue, .running()
    );

    // ------------------------------------------------------------------------
    // step log
    // ------------------------------------------------------------------------

    // One line per falling edge of the modulator clock, written 1 ps after
    // the edge so that it holds what the edge wrote. Each line is flushed at
    // once because ngspice can exit without closing the Verilog side.
    int    log_file;
    int    edge_count = 0;
    string log_name;
    logic  stepped;
    logic  early_sample;

    initial begin
        if (!$value$plusargs("log=%s", log_name)) log_name = "dsm.log";
        log_file = $fopen(log_name, "w");
        if (log_file == 0) begin
            $display("dsm_cosim: cannot open %s", log_name);
            $fatal(1);
        end

        // registers are read after the stand-in has taken its plusargs
        #0;
        $fdisplay(log_file, "# registers nint %0d frac %0d gain %0d offset %0d band %0d icp %0d trim %0d preset %0d",
                  nint, frac, gain, offset, band, icp, trim, preset);
        $fdisplay(log_file, "# edge time_ns stepped s code residue early");
        $fflush(log_file);
    end

    always @(negedge clk_dsm) begin
        stepped      = modulator.running;
        early_sample = early;
        edge_count   = edge_count + 1;
        #0.001;
        $fdisplay(log_file, "%0d %.4f %0d %0d %0d %0d %0d", edge_count, $realtime - 0.001,
                  stepped, s, code, residue, early_sample);
        $fflush(log_file);
    end

endmodule
