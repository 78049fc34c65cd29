// =============================================================================
// loop_regs.sv  static register stand-in for loop runs
// =============================================================================

`timescale 1ns / 1ps

module loop_regs #(
    parameter logic [4:0]  NINT   = 5'd28,
    parameter logic [19:0] FRAC   = 20'h80000,
    parameter logic [15:0] GAIN   = 16'd30720,
    parameter logic [8:0]  OFFSET = 9'd375,
    parameter logic [3:0]  BAND   = 4'd8,
    parameter logic [4:0]  ICP    = 5'd16,
    parameter logic [5:0]  TRIM   = 6'd32,
    parameter logic        PRESET = 1'b0
) (
    output logic [4:0]  nint,
    output logic [19:0] frac,
    output logic [15:0] gain,
    output logic [8:0]  offset,
    output logic [3:0]  band,
    output logic [4:0]  icp,
    output logic [5:0]  trim,
    output logic        preset
);

`ifdef SYNTHESIS

    assign {nint, frac, gain, offset} = {NINT, FRAC, GAIN, OFFSET};
    assign {band, icp, trim, preset}  = {BAND, ICP, TRIM, PRESET};

`else

    // ------------------------------------------------------------------------
    // plusarg overrides
    // ------------------------------------------------------------------------

    // Values are taken as decimal integers (+nint=28 +frac=524288 ...), each
    // checked against its field so that a typing slip stops the run.
    function automatic logic [31:0] pick(string name, int width, logic [31:0] fallback);
        int value;
        if (!$value$plusargs({name, "=%d"}, value)) return fallback;
        if (value < 0 || value >= (longint'(1) << width)) begin
            $display("loop_regs: +%s=%0d does not fit %0d bits", name, value, width);
            $fatal(1);
        end
        return value;
    endfunction

    initial begin
        nint   = 5'(pick("nint", 5, 32'(NINT)));
        frac   = 20'(pick("frac", 20, 32'(FRAC)));
        gain   = 16'(pick("gain", 16, 32'(GAIN)));
        offset = 9'(pick("offset", 9, 32'(OFFSET)));
        band   = 4'(pick("band", 4, 32'(BAND)));
        icp    = 5'(pick("icp", 5, 32'(ICP)));
        trim   = 6'(pick("trim", 6, 32'(TRIM)));
        preset = 1'(pick("preset", 1, 32'(PRESET)));

        if (nint < 5'd28 || nint > 5'd29) begin
            $display("loop_regs: nint %0d outside 28 to 29", nint);
            $fatal(1);
        end
    end

`endif

endmodule
