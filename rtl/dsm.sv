// =============================================================================
// dsm.sv  first-order delta-sigma modulator with DTC code
// =============================================================================

`timescale 1ns / 1ps

module dsm #(
    parameter int FRACTION_BITS = 20,
    parameter int RESIDUE_BITS  = 12,
    parameter int GAIN_BITS     = 16,
    parameter int GAIN_FRACTION = 7,
    parameter int CODE_BITS     = 9
) (
    input  logic                     clk_ref,
    input  logic                     rst_n,
    input  logic [4:0]               nint,
    input  logic [FRACTION_BITS-1:0] frac,
    input  logic [GAIN_BITS-1:0]     gain,
    input  logic [CODE_BITS-1:0]     offset,
    output logic [1:0]               s,
    output logic [CODE_BITS-1:0]     code,
    output logic [FRACTION_BITS-1:0] residue
);

    localparam int SHIFT   = RESIDUE_BITS + GAIN_FRACTION;
    localparam int PRODUCT = GAIN_BITS + RESIDUE_BITS;

    // ------------------------------------------------------------------------
    // reset synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       running;

    always_ff @(negedge clk_ref or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign running = reset_sync[1];

    // ------------------------------------------------------------------------
    // accumulator and swallow count
    // ------------------------------------------------------------------------

    logic [FRACTION_BITS:0] sum;
    logic [1:0]             base;

    assign sum  = {1'b0, residue} + {1'b0, frac};
    assign base = 2'(nint - 5'd28);

    // ------------------------------------------------------------------------
    // DTC code from the residue held before this step
    // ------------------------------------------------------------------------

    // The residue left by step k says how early divider edge k arrives, so the
    // reference edge is delayed by less as the residue grows.
    localparam int DELAY_BITS = GAIN_BITS - GAIN_FRACTION + 1;
    localparam logic [PRODUCT:0] HALF = (PRODUCT + 1)'(1) << (SHIFT - 1);

    logic [PRODUCT-1:0]           product;
    logic [PRODUCT:0]             rounded;
    logic [DELAY_BITS-1:0]        delay;
    logic signed [DELAY_BITS+1:0] target;
    logic [CODE_BITS-1:0]         code_next;

    assign product = gain * residue[FRACTION_BITS-1 -: RESIDUE_BITS];
    assign rounded = {1'b0, product} + HALF;
    assign delay   = rounded[PRODUCT:SHIFT];
    assign target  = $signed((DELAY_BITS + 2)'(offset)) - $signed((DELAY_BITS + 2)'(delay));

    // An offset smaller than the gain would take the code below zero, so it is
    // held at zero there.
    assign code_next = (target < 0) ? '0 : target[CODE_BITS-1:0];

    // ------------------------------------------------------------------------
    // falling-edge step
    // ------------------------------------------------------------------------

    // S of step k is written here together with the code of step k-1, so the
    // code reaches the DTC one reference cycle after its own S.
    always_ff @(negedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            residue <= '0;
            s       <= '0;
            code    <= '0;
        end else if (running) begin
            residue <= sum[FRACTION_BITS-1:0];
            s       <= base + {1'b0, sum[FRACTION_BITS]};
            code    <= code_next;
        end

endmodule
