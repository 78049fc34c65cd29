// =============================================================================
// dsm.sv  first-order delta-sigma modulator with DTC code
// =============================================================================

`timescale 1ns / 1ps

module dsm #(
    parameter int FRACTION_BITS = 20,
    parameter int RESIDUE_BITS  = 12,
    parameter int GAIN_BITS     = 16,
    parameter int GAIN_FRACTION = 7,
    parameter int BOW_BITS      = 10,
    parameter int BOW_FRACTION  = 4,
    parameter int CODE_BITS     = 9
) (
    input  logic                       clk_ref,
    input  logic                       rst_n,
    input  logic [4:0]                 nint,
    input  logic [FRACTION_BITS-1:0]   frac,
    input  logic [GAIN_BITS-1:0]       gain,
    input  logic signed [BOW_BITS-1:0] bow,
    input  logic [CODE_BITS-1:0]       offset,
    output logic [1:0]                 s,
    output logic [CODE_BITS-1:0]       code,
    output logic [RESIDUE_BITS-1:0]    code_residue,
    output logic [FRACTION_BITS-1:0]   residue,
    output logic                       running
);

    localparam int SHIFT   = RESIDUE_BITS + GAIN_FRACTION;
    localparam int PRODUCT = GAIN_BITS + RESIDUE_BITS;

    // ------------------------------------------------------------------------
    // reset synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] reset_sync;

    always_ff @(negedge clk_ref or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign running = reset_sync[1];

    // ------------------------------------------------------------------------
    // accumulator and swallow count
    // ------------------------------------------------------------------------

    // The accumulator runs one step ahead of the residue, and its carry is
    // held for the step that owns it, so that the products for the next code
    // start from a register.
    logic [FRACTION_BITS-1:0] ahead;
    logic                     carry;
    logic [FRACTION_BITS:0]   sum;
    logic [1:0]               base;

    assign sum  = {1'b0, ahead} + {1'b0, frac};
    assign base = 2'(nint - 5'd28);

    // ------------------------------------------------------------------------
    // DTC code from the residue held before this step
    // ------------------------------------------------------------------------

    // The residue left by step k says how early divider edge k arrives, so the
    // reference edge is delayed by less as the residue grows.
    localparam int WIDE       = PRODUCT + 3;
    localparam int DELAY_BITS = WIDE - SHIFT;
    localparam logic [SHIFT-1:0] HALF = SHIFT'(1) << (SHIFT - 1);
    localparam int PARABOLA_BITS = 8;

    logic [RESIDUE_BITS-1:0]       phase;
    logic [RESIDUE_BITS-1:0]       next_phase;
    logic [PARABOLA_BITS-1:0]      later_phase;
    logic [PRODUCT-1:0]            product;
    logic [2*PARABOLA_BITS-1:0]    parabola;
    logic [2*PARABOLA_BITS-1:0]    shape;
    logic signed [WIDE-1:0]        bend;
    logic [SHIFT-1:0]              carried;
    logic signed [WIDE-1:0]        rounded;
    logic signed [DELAY_BITS-1:0]  delay;
    logic signed [DELAY_BITS+1:0]  target;
    logic [CODE_BITS-1:0]          code_next;

    // No multiplier lies in the path to the code. Gain x residue is formed a
    // step ahead from the accumulator, and the parabola 4 r (1 - r) two steps
    // ahead, so that its product with the bow can be registered as well. The
    // parabola takes 8 bits of the residue to keep its adder and multiplier
    // within a cycle, which leaves at most bow / 64 of error.
    assign phase       = residue[FRACTION_BITS-1 -: RESIDUE_BITS];
    assign next_phase  = ahead[FRACTION_BITS-1 -: RESIDUE_BITS];
    assign later_phase = running ? sum[FRACTION_BITS-1 -: PARABOLA_BITS] : frac[FRACTION_BITS-1 -: PARABOLA_BITS];
    assign parabola    = later_phase * ((2*PARABOLA_BITS)'(1 << PARABOLA_BITS) - (2*PARABOLA_BITS)'(later_phase));

    // First-order error feedback: the fraction that the floor drops is carried
    // into the next step, so the code's rounding error is (1 - z^-1) shaped.
    // The carry starts at one half, so the first step rounds to nearest and an
    // exact delay keeps exactly the code that plain rounding gives.
    assign rounded = $signed(WIDE'(product)) + bend + $signed(WIDE'(carried));
    assign delay   = rounded[WIDE-1:SHIFT];
    assign target  = $signed((DELAY_BITS + 2)'(offset)) - (DELAY_BITS + 2)'(delay);

    // A delay beyond the offset would take the code below zero and a negative
    // bow could take it above the top, so it is held at either end there.
    assign code_next = (target < 0) ? '0
                     : (target > $signed((DELAY_BITS + 2)'({CODE_BITS{1'b1}}))) ? '1
                     : target[CODE_BITS-1:0];

    // ------------------------------------------------------------------------
    // falling-edge step
    // ------------------------------------------------------------------------

    // S of step k is written here together with the code of step k-1, so the
    // code reaches the DTC one reference cycle after its own S. Until the
    // synchroniser lets the steps run, the accumulator is loaded one step
    // ahead of a cleared residue.
    always_ff @(negedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            residue      <= '0;
            ahead        <= '0;
            carry        <= 1'b0;
            s            <= '0;
            code         <= '0;
            code_residue <= '0;
            product      <= '0;
            shape        <= '0;
            bend         <= '0;
            carried      <= HALF;
        end else if (!running) begin
            ahead        <= frac;
            carry        <= 1'b0;
            product      <= '0;
            shape        <= parabola;
            bend         <= '0;
        end else begin
            residue      <= ahead;
            ahead        <= sum[FRACTION_BITS-1:0];
            carry        <= sum[FRACTION_BITS];
            s            <= base + {1'b0, carry};
            code         <= code_next;
            code_residue <= phase;
            product      <= gain * next_phase;
            shape        <= parabola;
            bend         <= WIDE'(bow * $signed({1'b0, shape})) <<< (SHIFT - 2*PARABOLA_BITS + 2 - BOW_FRACTION);
            carried      <= rounded[SHIFT-1:0];
        end

endmodule
