// =============================================================================
// dtc_lms.sv  sign-sign LMS of DTC gain and bow
// =============================================================================

`timescale 1ns / 1ps

module dtc_lms
    import synth_pkg::*;
(
    input  logic                       clk_ref,
    input  logic                       reset_n,
    input  logic                       load,
    input  logic                       adapt,
    input  logic                       hold,
    input  logic                       rescale,
    input  logic                       rescale_up,
    input  logic [GAIN_BITS-1:0]       gain_start,
    input  logic signed [BOW_BITS-1:0] bow_start,
    input  logic                       early,
    input  logic [RESIDUE_BITS-1:0]    code_residue,
    output logic [GAIN_BITS-1:0]       gain,
    output logic signed [BOW_BITS-1:0] bow,
    output logic                       at_end
);

    // ------------------------------------------------------------------------
    // residue of the judged edge
    // ------------------------------------------------------------------------

    // The decision that arrives now is on the reference edge SAMPLER_LATENCY
    // rising edges back, so the residue of its code is delayed to match.
    logic [RESIDUE_BITS-1:0] history [SAMPLER_LATENCY];
    logic [RESIDUE_BITS-1:0] judged;

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n)
            for (int k = 0; k < SAMPLER_LATENCY; k++) history[k] <= '0;
        else begin
            history[0] <= code_residue;
            for (int k = 1; k < SAMPLER_LATENCY; k++) history[k] <= history[k-1];
        end

    assign judged = history[SAMPLER_LATENCY-1];

    // ------------------------------------------------------------------------
    // sign-sign updates
    // ------------------------------------------------------------------------

    // The coefficients belong to the DTC, not to the channel, so they are
    // kept through a relock and reloaded only when their register is written.

    // An early div with a large residue means the DTC moved the reference by
    // too little, so the gain rises. The bow's regressor is the middle half
    // of the residue against the outer half, which has zero mean and no part
    // along the gain's.
    logic gain_up;
    logic bow_up;

    assign gain_up = early == judged[RESIDUE_BITS-1];
    assign bow_up  = early == (judged[RESIDUE_BITS-1] ^ judged[RESIDUE_BITS-2]);

    localparam logic [GAIN_BITS-1:0]       GAIN_LOW  = GAIN_BITS'(GAIN_MIN);
    localparam logic [GAIN_BITS-1:0]       GAIN_HIGH = GAIN_BITS'(GAIN_MAX);
    localparam logic signed [BOW_BITS-1:0] BOW_LOW   = BOW_BITS'(BOW_MIN);
    localparam logic signed [BOW_BITS-1:0] BOW_HIGH  = BOW_BITS'(BOW_MAX);

    // ------------------------------------------------------------------------
    // return from the start-up fraction
    // ------------------------------------------------------------------------

    // The gain counts DTC codes per oscillator period, so the gain found
    // CAL_OFFSET away is off by that fraction over N (about 0.11 %). It is
    // put right once, taken at N = NINT_MIN + 0.7, the middle of the range.
    localparam int RESCALE_BITS = 16;
    localparam int RESCALE = int'(real'(CAL_OFFSET) / real'(1 << FRACTION_BITS)
                                  / (real'(NINT_MIN) + 0.7) * real'(1 << RESCALE_BITS));

    logic [GAIN_BITS+RESCALE_BITS-1:0] scaled;
    logic [GAIN_BITS-1:0]              correction;

    assign scaled     = gain * (GAIN_BITS + RESCALE_BITS)'(RESCALE);
    assign correction = scaled[GAIN_BITS+RESCALE_BITS-1:RESCALE_BITS];

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            gain <= GAIN_BITS'(GAIN_RESET);
            bow  <= BOW_BITS'(BOW_RESET);
        end else if (load) begin
            gain <= gain_start;
            bow  <= bow_start;
        end else if (rescale && !hold) begin
            gain <= rescale_up ? gain + correction : gain - correction;
        end else if (adapt && !hold) begin
            if (gain_up)
                gain <= (gain > GAIN_HIGH - GAIN_BITS'(LMS_GAIN_STEP)) ? GAIN_HIGH : gain + GAIN_BITS'(LMS_GAIN_STEP);
            else
                gain <= (gain < GAIN_LOW + GAIN_BITS'(LMS_GAIN_STEP)) ? GAIN_LOW : gain - GAIN_BITS'(LMS_GAIN_STEP);
            if (bow_up)
                bow <= (bow > BOW_HIGH - BOW_BITS'(LMS_BOW_STEP)) ? BOW_HIGH : bow + BOW_BITS'(LMS_BOW_STEP);
            else
                bow <= (bow < BOW_LOW + BOW_BITS'(LMS_BOW_STEP)) ? BOW_LOW : bow - BOW_BITS'(LMS_BOW_STEP);
        end

    assign at_end = adapt && (gain == GAIN_LOW || gain == GAIN_HIGH || bow == BOW_LOW || bow == BOW_HIGH);

endmodule
