// =============================================================================
// synth_logic.sv  synthesizer logic on clk_ref
// =============================================================================

`timescale 1ns / 1ps

module synth_logic
    import synth_pkg::*;
(
    input  logic                    clk_ref,
    input  logic                    rst_n,

    input  logic [ADDRESS_BITS-1:0] address,
    input  logic [DATA_BITS-1:0]    write_data,
    input  logic                    write,
    input  logic                    read,
    output logic [DATA_BITS-1:0]    read_data,

    output logic                    locked,
    output logic                    cal_fail,
    output logic                    regulator_en,
    output logic [BAND_BITS-1:0]    band,
    output logic [ICP_BITS-1:0]     icp,
    output logic [TRIM_BITS-1:0]    trim,
    output logic                    preset,
    output logic [PRESET_BITS-1:0]  preset_code,
    output logic                    pump_enable,
    output logic                    window,
    input  logic [COUNT_BITS-1:0]   count,
    input  logic                    early,
    input  logic                    far,
    input  logic                    vtune_low,
    input  logic                    vtune_high,
    output logic [1:0]              s,
    output logic [CODE_BITS-1:0]    code
);

    // ------------------------------------------------------------------------
    // reset and input retiming
    // ------------------------------------------------------------------------

    logic       reset_n;
    logic       early_sync;
    logic       far_sync;
    logic [1:0] flags;

    reset_sync reset_stage (.clk_ref, .rst_n, .reset_n);

    early_retime sampler_stage (.clk_ref, .reset_n, .early, .early_sync);

    // The far arbiter sits beside the sampler and moves with the DTC code
    // in the same way, so it takes the same retiming.
    early_retime far_stage (.clk_ref, .reset_n, .early(far), .early_sync(far_sync));

    synchroniser #(.WIDTH(2)) window_flags (
        .clk_ref, .reset_n, .in({vtune_high, vtune_low}), .out(flags)
    );

    // ------------------------------------------------------------------------
    // registers
    // ------------------------------------------------------------------------

    logic                       enable;
    logic                       apply;
    logic                       load;
    logic                       lms_hold;
    logic                       trim_hold;
    logic [4:0]                 nint;
    logic [FRACTION_BITS-1:0]   frac;
    logic [GAIN_BITS-1:0]       gain_start;
    logic signed [BOW_BITS-1:0] bow_start;
    logic [GAIN_BITS-1:0]       gain;
    logic signed [BOW_BITS-1:0] bow;
    logic [COUNT_BITS-1:0]      kvco_count;
    logic [2:0]                 state;

    registers register_block (
        .clk_ref, .reset_n, .address, .write_data, .write, .read, .read_data,
        .enable, .apply, .load, .lms_hold, .trim_hold, .nint, .frac, .gain_start, .bow_start,
        .state, .locked, .cal_fail, .band, .icp, .trim, .kvco_count, .gain, .bow
    );

    // ------------------------------------------------------------------------
    // sequencer and frequency counter
    // ------------------------------------------------------------------------

    logic                  clear;
    logic                  preset_ready;
    logic                  modulator_run;
    logic                  lock_enable;
    logic                  adapt;
    logic                  search_start;
    logic                  search_done;
    logic                  kvco_start;
    logic                  kvco_done;
    logic                  in_chord;
    logic                  gain_preset;
    logic [PRESET_BITS-1:0] gain_preset_code;
    logic                  near;
    logic                  cal_shift;
    logic                  rescale;
    logic [FRACTION_BITS-1:0] start_frac;
    logic                  in_lock;
    logic                  far_lost;
    logic                  railed;
    logic                  count_done;
    logic [COUNT_BITS-1:0] count_result;
    logic                  lock_count_start;
    logic                  band_count_start;
    logic                  kvco_count_start;
    logic [8:0]            lock_count_length;
    logic [8:0]            band_count_length;
    logic [8:0]            kvco_count_length;
    logic [8:0]            count_length;

    sequencer sequence_control (
        .clk_ref, .reset_n, .enable, .apply, .in_chord, .search_done, .kvco_done, .gain_preset,
        .gain_preset_code, .count_done, .count_result, .near, .in_lock, .far_lost, .railed, .state,
        .clear, .regulator_en, .preset, .preset_code, .preset_ready, .search_start, .kvco_start,
        .count_start(lock_count_start), .count_length(lock_count_length), .modulator_run,
        .lock_enable, .adapt, .cal_shift, .rescale, .locked
    );

    // only one client opens a window at a time
    assign count_length = band_count_start ? band_count_length
                        : kvco_count_start ? kvco_count_length : lock_count_length;

    freq_count counter (
        .clk_ref, .reset_n, .clear,
        .start(band_count_start | kvco_count_start | lock_count_start),
        .length(count_length), .count, .window, .done(count_done), .result(count_result)
    );

    // ------------------------------------------------------------------------
    // band search and loop gain
    // ------------------------------------------------------------------------

    band_search search (
        .clk_ref, .reset_n, .clear, .start(search_start), .preset_ready, .nint, .frac,
        .count_start(band_count_start), .count_length(band_count_length), .count_done,
        .count_result, .band, .busy(), .done(search_done)
    );

    // A near-integer channel acquires on its start-up fraction, so the
    // lock-point preset and icp are worked out for that.
    loop_gain gain_setting (
        .clk_ref, .reset_n, .clear, .start(kvco_start), .band, .nint,
        .frac(near ? start_frac : frac), .preset(gain_preset),
        .preset_code(gain_preset_code), .count_start(kvco_count_start),
        .count_length(kvco_count_length), .count_done, .count_result, .kvco_count, .icp, .in_chord,
        .busy(), .done(kvco_done)
    );

    // ------------------------------------------------------------------------
    // lock detection
    // ------------------------------------------------------------------------

    lock_detect lock_monitor (
        .clk_ref, .reset_n, .enable(lock_enable), .early(early_sync), .far(far_sync), .trim,
        .vtune_low(flags[0]), .vtune_high(flags[1]), .in_lock, .lost(far_lost), .railed
    );

    // ------------------------------------------------------------------------
    // modulator and calibration
    // ------------------------------------------------------------------------

    // The modulator's reset comes from a flip-flop, and its own synchroniser
    // on the falling edge releases it, so S stays 0 through band search and
    // the Kvco count, as the count at a fixed modulus of 4 needs. The
    // residue stays 0 until the first step.
    logic                    modulator_reset_n;
    logic                    modulator_running;
    logic [CODE_BITS-1:0]    offset;
    logic [RESIDUE_BITS-1:0] code_residue;
    logic                    lms_end;
    logic                    trim_end;

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) modulator_reset_n <= 1'b0;
        else          modulator_reset_n <= modulator_run;

    // The PFD's two release flip-flops release the counters on the second
    // ref_d edge that sees pump_enable. pump_enable is the last stage of the
    // modulator's synchroniser, a falling-edge flip-flop, so it rises one
    // period before the modulator's first step, and that step's S and code
    // meet the releasing edge half a period after they are written. It
    // falls with the modulator's reset.
    assign pump_enable = modulator_running;

    // start-up fraction
    localparam logic [FRACTION_BITS-1:0] NEAR_LOW  = FRACTION_BITS'(CAL_NEAR);
    localparam logic [FRACTION_BITS-1:0] NEAR_HIGH = FRACTION_BITS'((1 << FRACTION_BITS) - CAL_NEAR);

    // On a fraction within CAL_NEAR of an integer the residue moves too
    // slowly for the LMS, and its tone lies inside the loop's band, so the
    // calibration runs CAL_OFFSET further towards the middle.
    assign near       = frac < NEAR_LOW || frac > NEAR_HIGH;
    assign start_frac = frac[FRACTION_BITS-1] ? frac - FRACTION_BITS'(CAL_OFFSET)
                                              : frac + FRACTION_BITS'(CAL_OFFSET);

    // The modulator's inputs are taken over on the falling edge, so that its
    // multipliers have a whole cycle from its own registers. The code swing is
    // centred on CODE_CENTRE as the gain adapts.
    logic [4:0]                 step_nint;
    logic [FRACTION_BITS-1:0]   step_frac;
    logic [GAIN_BITS-1:0]       step_gain;
    logic signed [BOW_BITS-1:0] step_bow;

    always_ff @(negedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            step_nint <= 5'(NINT_MIN);
            step_frac <= '0;
            step_gain <= GAIN_BITS'(GAIN_RESET);
            step_bow  <= BOW_BITS'(BOW_RESET);
            offset    <= CODE_BITS'(CODE_CENTRE);
        end else begin
            step_nint <= nint;
            step_frac <= cal_shift ? start_frac : frac;
            step_gain <= gain;
            step_bow  <= bow;
            offset    <= CODE_BITS'(CODE_CENTRE) + CODE_BITS'(gain >> (GAIN_FRACTION + 1));
        end

    dsm #(
        .FRACTION_BITS(FRACTION_BITS), .RESIDUE_BITS(RESIDUE_BITS), .GAIN_BITS(GAIN_BITS),
        .GAIN_FRACTION(GAIN_FRACTION), .BOW_BITS(BOW_BITS), .BOW_FRACTION(BOW_FRACTION),
        .CODE_BITS(CODE_BITS)
    ) modulator (
        .clk_ref, .rst_n(modulator_reset_n), .nint(step_nint), .frac(step_frac), .gain(step_gain),
        .bow(step_bow), .offset, .s, .code,
        .code_residue, .residue(), .running(modulator_running)
    );

    dtc_lms lms (
        .clk_ref, .reset_n, .load, .adapt, .hold(lms_hold), .rescale,
        .rescale_up(!frac[FRACTION_BITS-1]), .gain_start, .bow_start,
        .early(early_sync), .code_residue, .gain, .bow, .at_end(lms_end)
    );

    // The trim adapts from the moment the lock detector starts, because an
    // offset beyond the spread of the phase error leaves every decision on
    // one side, so lock can never be taken until the trim has moved.
    balance_trim trim_loop (
        .clk_ref, .reset_n, .adapt(lock_enable), .hold(trim_hold), .early(early_sync),
        .far(far_sync), .trim,
        .at_end(trim_end)
    );

    // cal_fail holds until the sequence starts again
    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n)    cal_fail <= 1'b0;
        else if (clear)  cal_fail <= 1'b0;
        else if ((adapt && lms_end) || trim_end) cal_fail <= 1'b1;

endmodule
