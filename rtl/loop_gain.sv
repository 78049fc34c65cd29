// =============================================================================
// loop_gain.sv  Kvco count, pump current and lock-point preset
// =============================================================================

`timescale 1ns / 1ps

module loop_gain
    import synth_pkg::*;
(
    input  logic                     clk_ref,
    input  logic                     reset_n,
    input  logic                     clear,
    input  logic                     start,
    input  logic [BAND_BITS-1:0]     band,
    input  logic [4:0]               nint,
    input  logic [FRACTION_BITS-1:0] frac,
    output logic                     preset,
    output logic [PRESET_BITS-1:0]   preset_code,
    output logic                     count_start,
    output logic [8:0]               count_length,
    input  logic                     count_done,
    input  logic [COUNT_BITS-1:0]    count_result,
    output logic [COUNT_BITS-1:0]    kvco_count,
    output logic [ICP_BITS-1:0]      icp,
    output logic                     in_chord,
    output logic                     busy,
    output logic                     done
);

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------

    typedef enum logic [3:0] {IDLE, LOW, COUNT_LOW, HIGH, COUNT_HIGH, CHORD, LOCATE, SCALE,
                              DIVIDE, SET, PLACE} phase_t;

    localparam int BANDS          = 1 << BAND_BITS;
    localparam int PRODUCT_BITS   = $clog2(ICP_LOOP_PRODUCT_X16 + 1);
    localparam int NUMERATOR_BITS = PRODUCT_BITS + 15 + KVCO_SHAPE_FRACTION;
    localparam int DIVISOR_BITS   = COUNT_BITS + KVCO_SHAPE_BITS;
    localparam int QUOTIENT_SHIFT = ICP_LOOP_FRACTION + 10;
    localparam int PLACE_FRACTION = 4;
    localparam int PLACE_WIDTH    = COUNT_BITS + PLACE_FRACTION;
    localparam int STEP_BITS      = KVCO_PLACE_BITS - 3;
    localparam int FINE_BITS      = ICP_BITS - 1;
    localparam int PRESET_TOP     = (1 << PRESET_BITS) - 1;

    phase_t                      phase;
    logic [7:0]                  settle;
    logic [COUNT_BITS-1:0]       count_low;
    logic [COUNT_BITS-1:0]       count_high;
    logic [COUNT_BITS-1:0]       difference;
    logic [5:0]                  bit_index;
    logic [NUMERATOR_BITS-1:0]   remainder;
    logic [NUMERATOR_BITS-1:0]   quotient;
    logic [NUMERATOR_BITS-1:0]   numerator;
    logic [NUMERATOR_BITS-1:0]   dividend;
    logic [DIVISOR_BITS-1:0]     divisor;
    logic [DIVISOR_BITS:0]       trial;
    logic [NUMERATOR_BITS-1:0]   target;

    assign count_length = 9'(KVCO_WINDOW);
    assign busy         = phase != IDLE;
    assign difference   = count_low - count_high;

    // ICP_LOOP_PRODUCT x N, with N taken to 10 fraction bits, scaled up by
    // the shape's fraction bits
    assign numerator = (NUMERATOR_BITS'(ICP_LOOP_PRODUCT_X16) * NUMERATOR_BITS'({nint, frac[FRACTION_BITS-1 -: 10]}))
                       << KVCO_SHAPE_FRACTION;

    // ------------------------------------------------------------------------
    // kept counts, one pair a band
    // ------------------------------------------------------------------------

    // Only a pair whose difference is positive is kept. The pairs are
    // cleared by reset alone, so a band counted once is never counted again.
    logic [BANDS-1:0]      kept;
    logic [COUNT_BITS-1:0] kept_low  [BANDS];
    logic [COUNT_BITS-1:0] kept_high [BANDS];
    logic [COUNT_BITS-1:0] new_difference;

    assign new_difference = count_low - count_result;

    // ------------------------------------------------------------------------
    // lock point's place in the chord
    // ------------------------------------------------------------------------

    // Counts are kept with PLACE_FRACTION bits. They wrap with the counter,
    // so the place is a difference modulo the counter read as signed: a
    // negative place lies above the low level's frequency.
    localparam int TARGET_SHIFT = FRACTION_BITS - PLACE_FRACTION - $clog2(KVCO_WINDOW / COUNT_PRESCALER);

    logic [PLACE_WIDTH-1:0]     target_count;
    logic [PLACE_WIDTH-1:0]     place;
    logic [PLACE_WIDTH-1:0]     chord;
    logic [PLACE_WIDTH:0]       place_trial;
    logic [PLACE_WIDTH-1:0]     place_left;
    logic [KVCO_PLACE_BITS:0]   place_code;
    logic [PLACE_WIDTH-1:0]     band_place;
    logic [PLACE_WIDTH-1:0]     band_chord;

    assign target_count = PLACE_WIDTH'({nint, frac} >> TARGET_SHIFT);
    assign place        = {count_low, PLACE_FRACTION'(0)} - target_count;
    assign chord        = {difference, PLACE_FRACTION'(0)};
    assign place_trial  = {place_left, 1'b0} - {1'b0, kvco_count, PLACE_FRACTION'(0)};

    // the channel's target against the kept chord of the band in use
    assign band_place = {kept_low[band], PLACE_FRACTION'(0)} - target_count;
    assign band_chord = {kept_low[band] - kept_high[band], PLACE_FRACTION'(0)};
    assign in_chord     = kept[band] && !band_place[PLACE_WIDTH-1] && band_place <= band_chord;

    // lock-point preset code, 15 x place rounded
    logic [KVCO_PLACE_BITS+PRESET_BITS:0] place_scaled;
    logic [PRESET_BITS-1:0]               place_preset;

    assign place_scaled = (KVCO_PLACE_BITS + PRESET_BITS + 1)'(PRESET_TOP) * place_code
                        + (KVCO_PLACE_BITS + PRESET_BITS + 1)'(1 << (KVCO_PLACE_BITS - 1));
    assign place_preset = PRESET_BITS'(place_scaled >> KVCO_PLACE_BITS);

    // ------------------------------------------------------------------------
    // shape at the place, interpolated
    // ------------------------------------------------------------------------

    function automatic int shape_point(input int index);
        case (index)
            0:       return KVCO_SHAPE_0;
            1:       return KVCO_SHAPE_1;
            2:       return KVCO_SHAPE_2;
            3:       return KVCO_SHAPE_3;
            4:       return KVCO_SHAPE_4;
            5:       return KVCO_SHAPE_5;
            6:       return KVCO_SHAPE_6;
            7:       return KVCO_SHAPE_7;
            default: return KVCO_SHAPE_8;
        endcase
    endfunction

    localparam int SPAN = 1 << STEP_BITS;

    logic [3:0]                           shape_index;
    logic [STEP_BITS-1:0]                 shape_step;
    logic [KVCO_SHAPE_BITS-1:0]           shape_below;
    logic [KVCO_SHAPE_BITS-1:0]           shape_above;
    logic [KVCO_SHAPE_BITS+STEP_BITS-1:0] shape_sum;
    logic [KVCO_SHAPE_BITS-1:0]           shape;

    assign shape_index = 4'(place_code >> STEP_BITS);
    assign shape_step  = place_code[STEP_BITS-1:0];
    assign shape_below = KVCO_SHAPE_BITS'(shape_point(int'(shape_index)));
    assign shape_above = KVCO_SHAPE_BITS'(shape_point(int'(shape_index) + 1));
    assign shape_sum   = (KVCO_SHAPE_BITS + STEP_BITS)'(int'(shape_below) * (SPAN - int'(shape_step))
                                                      + int'(shape_above) * int'(shape_step));
    assign shape       = KVCO_SHAPE_BITS'(shape_sum >> STEP_BITS);

    // ------------------------------------------------------------------------
    // restoring division, one quotient bit a cycle
    // ------------------------------------------------------------------------

    assign trial = {remainder[DIVISOR_BITS-1:0], dividend[NUMERATOR_BITS-1]} - {1'b0, divisor};
    assign target = quotient >> QUOTIENT_SHIFT;

    // ------------------------------------------------------------------------
    // pump law
    // ------------------------------------------------------------------------

    // Pump current of a code, in fine units of ICP_UNIT_UA / ICP_RANGE_LOW.
    // The top bit moves the whole scale, so the code is not linear in current.
    function automatic int fine_units(input int code);
        int scale;
        scale = (code >> FINE_BITS) != 0 ? ICP_RANGE_HIGH : ICP_RANGE_LOW;
        return (ICP_BASE_UNITS + code % (1 << FINE_BITS)) * scale;
    endfunction

    // Within one range the current rises with the code, so the nearest code
    // is the number of midpoints that the target reaches.
    function automatic logic [ICP_BITS-1:0] nearest_in(input logic [NUMERATOR_BITS-1:0] fine,
                                                        input int first);
        logic [ICP_BITS-1:0] code;
        code = ICP_BITS'(first);
        for (int step = first; step < first + (1 << FINE_BITS) - 1; step++)
            if (fine >= NUMERATOR_BITS'((fine_units(step) + fine_units(step + 1)) / 2))
                code = ICP_BITS'(step + 1);
        return code;
    endfunction

    // The nearer of the two ranges' best codes, so the ranges may overlap or
    // leave a gap and every one of the 64 codes still competes.
    logic [ICP_BITS-1:0]       low_pick;
    logic [ICP_BITS-1:0]       high_pick;
    logic [NUMERATOR_BITS-1:0] low_units;
    logic [NUMERATOR_BITS-1:0] high_units;
    logic [NUMERATOR_BITS:0]   pick_sum;
    logic                      upper;
    logic [ICP_BITS-1:0]       nearest;

    assign low_pick   = nearest_in(target, 0);
    assign high_pick  = nearest_in(target, 1 << FINE_BITS);
    assign low_units  = NUMERATOR_BITS'((ICP_BASE_UNITS + low_pick[FINE_BITS-1:0]) * ICP_RANGE_LOW);
    assign high_units = NUMERATOR_BITS'((ICP_BASE_UNITS + high_pick[FINE_BITS-1:0]) * ICP_RANGE_HIGH);
    assign pick_sum   = {1'b0, low_units} + {1'b0, high_units};
    assign upper      = {1'b0, target} >= (pick_sum >> 1);
    assign nearest    = (high_units >= low_units) == upper ? high_pick : low_pick;

    // ------------------------------------------------------------------------
    // phases
    // ------------------------------------------------------------------------

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            kept <= '0;
            for (int index = 0; index < BANDS; index++) begin
                kept_low[index]  <= '0;
                kept_high[index] <= '0;
            end
        end else if (phase == COUNT_HIGH && count_done && !clear) begin
            kept[band]      <= new_difference != '0 && !new_difference[COUNT_BITS-1];
            kept_low[band]  <= count_low;
            kept_high[band] <= count_result;
        end

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            phase       <= IDLE;
            settle      <= '0;
            count_low   <= '0;
            count_high  <= '0;
            kvco_count  <= '0;
            bit_index   <= '0;
            remainder   <= '0;
            quotient    <= '0;
            dividend    <= '0;
            divisor     <= '0;
            place_left  <= '0;
            place_code  <= '0;
            icp         <= ICP_BITS'(ICP_CODE_RESET);
            preset      <= 1'b0;
            preset_code <= PRESET_BITS'(PRESET_START_CODE);
            count_start <= 1'b0;
            done        <= 1'b0;
        end else if (clear) begin
            phase       <= IDLE;
            preset      <= 1'b0;
            count_start <= 1'b0;
            done        <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;
            case (phase)
                // a band with kept counts goes straight to the chord
                IDLE:
                    if (start && kept[band]) begin
                        count_low  <= kept_low[band];
                        count_high <= kept_high[band];
                        phase      <= CHORD;
                    end else if (start) begin
                        preset      <= 1'b1;
                        preset_code <= '0;
                        settle      <= 8'(KVCO_SETTLE - 1);
                        phase       <= LOW;
                    end

                LOW:
                    if (settle != 0) settle <= settle - 8'd1;
                    else begin
                        count_start <= 1'b1;
                        phase       <= COUNT_LOW;
                    end

                COUNT_LOW:
                    if (count_done) begin
                        count_low   <= count_result;
                        preset_code <= PRESET_BITS'(PRESET_TOP);
                        settle      <= 8'(KVCO_SETTLE - 1);
                        phase       <= HIGH;
                    end

                HIGH:
                    if (settle != 0) settle <= settle - 8'd1;
                    else begin
                        count_start <= 1'b1;
                        phase       <= COUNT_HIGH;
                    end

                COUNT_HIGH:
                    if (count_done) begin
                        count_high <= count_result;
                        phase      <= CHORD;
                    end

                // Frequency falls as vtune rises, so the low level gives the
                // larger count. A difference that is zero or wraps past half
                // the counter keeps the reset code and the start level, since
                // no gain and no lock point can follow. A lock point outside
                // the chord takes the shape and the preset of its end.
                CHORD: begin
                    kvco_count <= difference;
                    place_left <= place;
                    bit_index  <= 6'(KVCO_PLACE_BITS - 1);
                    if (difference == '0 || difference[COUNT_BITS-1]) begin
                        icp         <= ICP_BITS'(ICP_CODE_RESET);
                        preset      <= 1'b1;
                        preset_code <= PRESET_BITS'(PRESET_START_CODE);
                        settle      <= 8'(PRESET_SETTLE_ACQ - 1);
                        phase       <= PLACE;
                    end else if (place[PLACE_WIDTH-1]) begin
                        place_code <= '0;
                        phase      <= SCALE;
                    end else if (place >= chord) begin
                        place_code <= (KVCO_PLACE_BITS + 1)'(1 << KVCO_PLACE_BITS);
                        phase      <= SCALE;
                    end else begin
                        place_code <= '0;
                        phase      <= LOCATE;
                    end
                end

                // place / kvco_count, one bit a cycle
                LOCATE: begin
                    if (place_trial[PLACE_WIDTH]) begin
                        place_left <= {place_left[PLACE_WIDTH-2:0], 1'b0};
                        place_code <= {place_code[KVCO_PLACE_BITS-1:0], 1'b0};
                    end else begin
                        place_left <= place_trial[PLACE_WIDTH-1:0];
                        place_code <= {place_code[KVCO_PLACE_BITS-1:0], 1'b1};
                    end
                    if (bit_index == 0) phase <= SCALE;
                    else                bit_index <= bit_index - 6'd1;
                end

                // The preset moves to the lock point as soon as the place is
                // known, and settles while the division runs.
                SCALE: begin
                    preset      <= 1'b1;
                    preset_code <= place_preset;
                    settle      <= 8'(PRESET_SETTLE_ACQ - 1);
                    divisor     <= DIVISOR_BITS'(kvco_count) * DIVISOR_BITS'(shape);
                    remainder   <= '0;
                    quotient    <= '0;
                    dividend    <= numerator;
                    bit_index   <= 6'(NUMERATOR_BITS - 1);
                    phase       <= DIVIDE;
                end

                DIVIDE: begin
                    if (settle != 0) settle <= settle - 8'd1;
                    if (trial[DIVISOR_BITS]) begin
                        remainder <= {remainder[NUMERATOR_BITS-2:0], dividend[NUMERATOR_BITS-1]};
                        quotient  <= {quotient[NUMERATOR_BITS-2:0], 1'b0};
                    end else begin
                        remainder <= NUMERATOR_BITS'(trial[DIVISOR_BITS-1:0]);
                        quotient  <= {quotient[NUMERATOR_BITS-2:0], 1'b1};
                    end
                    dividend <= dividend << 1;
                    if (bit_index == 0) phase <= SET;
                    else                bit_index <= bit_index - 6'd1;
                end

                SET: begin
                    if (settle != 0) settle <= settle - 8'd1;
                    icp   <= nearest;
                    phase <= PLACE;
                end

                PLACE:
                    if (settle != 0) settle <= settle - 8'd1;
                    else begin
                        preset <= 1'b0;
                        phase  <= IDLE;
                        done   <= 1'b1;
                    end

                default:
                    phase <= IDLE;
            endcase
        end

endmodule
