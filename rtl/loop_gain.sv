// =============================================================================
// loop_gain.sv  Kvco count and pump current setting
// =============================================================================

`timescale 1ns / 1ps

module loop_gain
    import synth_pkg::*;
(
    input  logic                     clk_ref,
    input  logic                     reset_n,
    input  logic                     clear,
    input  logic                     start,
    input  logic [4:0]               nint,
    input  logic [FRACTION_BITS-1:0] frac,
    output logic                     preset_low,
    output logic                     preset_high,
    output logic                     preset_mid,
    output logic                     count_start,
    output logic [8:0]               count_length,
    input  logic                     count_done,
    input  logic [COUNT_BITS-1:0]    count_result,
    output logic [COUNT_BITS-1:0]    kvco_count,
    output logic [ICP_BITS-1:0]      icp,
    output logic                     busy,
    output logic                     done
);

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------

    typedef enum logic [3:0] {IDLE, LOW, COUNT_LOW, HIGH, COUNT_HIGH, LOCATE, SCALE, DIVIDE, SET,
                              CENTRE} phase_t;

    localparam int NUMERATOR_BITS = 28 + KVCO_SHAPE_FRACTION;
    localparam int DIVISOR_BITS   = COUNT_BITS + KVCO_SHAPE_BITS;
    localparam int QUOTIENT_SHIFT = ICP_LOOP_FRACTION + 10;
    localparam int PLACE_FRACTION = 4;
    localparam int PLACE_WIDTH    = COUNT_BITS + PLACE_FRACTION;
    localparam int STEP_BITS      = KVCO_PLACE_BITS - 3;

    phase_t                      phase;
    logic [7:0]                  settle;
    logic [COUNT_BITS-1:0]       count_low;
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
    assign difference   = count_low - count_result;

    // ICP_LOOP_PRODUCT x N, with N taken to 10 fraction bits, scaled up by
    // the shape's fraction bits
    assign numerator = (NUMERATOR_BITS'(ICP_LOOP_PRODUCT_X16) * NUMERATOR_BITS'({nint, frac[FRACTION_BITS-1 -: 10]}))
                       << KVCO_SHAPE_FRACTION;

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

    assign target_count = PLACE_WIDTH'({nint, frac} >> TARGET_SHIFT);
    assign place        = {count_low, PLACE_FRACTION'(0)} - target_count;
    assign chord        = {difference, PLACE_FRACTION'(0)};
    assign place_trial  = {place_left, 1'b0} - {1'b0, kvco_count, PLACE_FRACTION'(0)};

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
    // icp[4] moves the whole scale, so the code is not linear in current.
    function automatic int fine_units(input int code);
        int scale;
        scale = (code >> (ICP_BITS - 1)) != 0 ? ICP_RANGE_HIGH : ICP_RANGE_LOW;
        return (ICP_BASE_UNITS + code % (1 << (ICP_BITS - 1))) * scale;
    endfunction

    // The current rises with the code, so the nearest code is the number of
    // midpoints between neighbouring codes that the target reaches.
    function automatic logic [ICP_BITS-1:0] nearest_code(input logic [NUMERATOR_BITS-1:0] fine);
        logic [ICP_BITS-1:0] code;
        code = ICP_BITS'(ICP_CODE_MIN);
        for (int step = ICP_CODE_MIN; step < ICP_CODE_MAX; step++)
            if (fine >= NUMERATOR_BITS'((fine_units(step) + fine_units(step + 1)) / 2))
                code = ICP_BITS'(step + 1);
        return code;
    endfunction

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            phase       <= IDLE;
            settle      <= '0;
            count_low   <= '0;
            kvco_count  <= '0;
            bit_index   <= '0;
            remainder   <= '0;
            quotient    <= '0;
            dividend    <= '0;
            divisor     <= '0;
            place_left  <= '0;
            place_code  <= '0;
            icp         <= ICP_BITS'(ICP_CODE_RESET);
            preset_low  <= 1'b0;
            preset_high <= 1'b0;
            preset_mid  <= 1'b0;
            count_start <= 1'b0;
            done        <= 1'b0;
        end else if (clear) begin
            phase       <= IDLE;
            preset_low  <= 1'b0;
            preset_high <= 1'b0;
            preset_mid  <= 1'b0;
            count_start <= 1'b0;
            done        <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;
            case (phase)
                IDLE:
                    if (start) begin
                        preset_low <= 1'b1;
                        settle     <= 8'(KVCO_SETTLE - 1);
                        phase      <= LOW;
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
                        preset_low  <= 1'b0;
                        preset_high <= 1'b1;
                        settle      <= 8'(KVCO_SETTLE - 1);
                        phase       <= HIGH;
                    end

                HIGH:
                    if (settle != 0) settle <= settle - 8'd1;
                    else begin
                        count_start <= 1'b1;
                        phase       <= COUNT_HIGH;
                    end

                // Frequency falls as vtune rises, so the low level gives the
                // larger count. A difference that is zero or wraps past half
                // the counter keeps the reset code, since no gain can follow.
                // A lock point outside the chord takes the shape at its end.
                // vtune goes back to vmid during the division, so that
                // acquisition starts near the middle of the lock points: the
                // slow phase tail grows with C1's distance from its final
                // voltage, and a start at the high level overshoots below
                // the window for lock points near 0.45 V.
                COUNT_HIGH:
                    if (count_done) begin
                        preset_high <= 1'b0;
                        preset_mid  <= 1'b1;
                        settle      <= 8'(KVCO_SETTLE - 1);
                        kvco_count  <= difference;
                        place_left  <= place;
                        bit_index   <= 6'(KVCO_PLACE_BITS - 1);
                        if (difference == '0 || difference[COUNT_BITS-1]) begin
                            icp   <= ICP_BITS'(ICP_CODE_RESET);
                            phase <= CENTRE;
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
                    if (settle != 0) settle <= settle - 8'd1;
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

                // local Kvco in counts, with the shape's fraction bits
                SCALE: begin
                    if (settle != 0) settle <= settle - 8'd1;
                    divisor   <= DIVISOR_BITS'(kvco_count) * DIVISOR_BITS'(shape);
                    remainder <= '0;
                    quotient  <= '0;
                    dividend  <= numerator;
                    bit_index <= 6'(NUMERATOR_BITS - 1);
                    phase     <= DIVIDE;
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
                    icp   <= nearest_code(target);
                    phase <= CENTRE;
                end

                CENTRE:
                    if (settle != 0) settle <= settle - 8'd1;
                    else begin
                        preset_mid <= 1'b0;
                        phase      <= IDLE;
                        done       <= 1'b1;
                    end

                default:
                    phase <= IDLE;
            endcase
        end

endmodule
