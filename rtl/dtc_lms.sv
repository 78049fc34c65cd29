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
    // step gear
    // ------------------------------------------------------------------------

    // The gear is the step factor's log2. The nets and the block count run
    // only on adapting cycles, so a hold freezes them, and they start afresh
    // with gear 0 whenever adaption starts or a start value is loaded.
    //
    // The bow is held at gear 0 through the first block and through every
    // block after one in which the gain's moves agreed. While the gain
    // slews, the decisions follow its error, and on a channel with few
    // residues they would drive the bow to an end and raise cal_fail.
    localparam int GEAR_TOP   = $clog2(LMS_GEAR_TOP);
    localparam int GEAR_BITS  = $clog2(GEAR_TOP + 1);
    localparam int BLOCK_BITS = $clog2(LMS_GEAR_BLOCK);
    localparam int NET_BITS   = $clog2(LMS_GEAR_BLOCK) + 2;

    logic                       adapting;
    logic                       bow_free;
    logic                       block_end;
    logic [BLOCK_BITS-1:0]      block_count;
    logic [GEAR_BITS-1:0]       gain_gear;
    logic [GEAR_BITS-1:0]       bow_gear;
    logic signed [NET_BITS-1:0] gain_net;
    logic signed [NET_BITS-1:0] bow_net;
    logic signed [NET_BITS-1:0] gain_net_next;
    logic signed [NET_BITS-1:0] bow_net_next;
    logic [GAIN_BITS-1:0]       gain_step;
    logic signed [BOW_BITS-1:0] bow_step;

    assign adapting      = adapt && !hold && !load && !rescale;
    assign block_end     = block_count == BLOCK_BITS'(LMS_GEAR_BLOCK - 1);
    assign gain_net_next = gain_up ? gain_net + NET_BITS'(1) : gain_net - NET_BITS'(1);
    assign bow_net_next  = bow_up  ? bow_net + NET_BITS'(1)  : bow_net - NET_BITS'(1);
    assign gain_step     = GAIN_BITS'(LMS_GAIN_STEP) << gain_gear;
    assign bow_step      = BOW_BITS'(LMS_BOW_STEP) << bow_gear;

    function automatic logic agreed(input logic signed [NET_BITS-1:0] net);
        return net >= NET_BITS'(LMS_GEAR_AGREE) || net <= -NET_BITS'(LMS_GEAR_AGREE);
    endfunction

    function automatic logic [GEAR_BITS-1:0] shifted(input logic [GEAR_BITS-1:0] gear,
                                                     input logic signed [NET_BITS-1:0] net);
        if (agreed(net))
            return gear == GEAR_BITS'(GEAR_TOP) ? gear : gear + GEAR_BITS'(1);
        else
            return gear == '0 ? gear : gear - GEAR_BITS'(1);
    endfunction

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            block_count <= '0;
            gain_gear   <= '0;
            bow_gear    <= '0;
            gain_net    <= '0;
            bow_net     <= '0;
            bow_free    <= 1'b0;
        end else if (load || !adapt) begin
            block_count <= '0;
            gain_gear   <= '0;
            bow_gear    <= '0;
            gain_net    <= '0;
            bow_net     <= '0;
            bow_free    <= 1'b0;
        end else if (adapting) begin
            block_count <= block_end ? '0 : block_count + BLOCK_BITS'(1);
            gain_net    <= block_end ? '0 : gain_net_next;
            if (bow_free)
                bow_net <= block_end ? '0 : bow_net_next;
            if (block_end) begin
                gain_gear <= shifted(gain_gear, gain_net_next);
                bow_free  <= !agreed(gain_net_next);
                if (agreed(gain_net_next))
                    bow_gear <= '0;
                else if (bow_free)
                    bow_gear <= shifted(bow_gear, bow_net_next);
            end
        end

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
        end else if (adapting) begin
            if (gain_up)
                gain <= (gain > GAIN_HIGH - gain_step) ? GAIN_HIGH : gain + gain_step;
            else
                gain <= (gain < GAIN_LOW + gain_step) ? GAIN_LOW : gain - gain_step;
            if (bow_free) begin
                if (bow_up)
                    bow <= (bow > BOW_HIGH - bow_step) ? BOW_HIGH : bow + bow_step;
                else
                    bow <= (bow < BOW_LOW + bow_step) ? BOW_LOW : bow - bow_step;
            end
        end

    assign at_end = adapt && (gain == GAIN_LOW || gain == GAIN_HIGH || bow == BOW_LOW || bow == BOW_HIGH);

endmodule
