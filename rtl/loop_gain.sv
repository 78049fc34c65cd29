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

    typedef enum logic [2:0] {IDLE, LOW, COUNT_LOW, HIGH, COUNT_HIGH, DIVIDE, SET, CENTRE} phase_t;

    localparam int NUMERATOR_BITS = 28;
    localparam int QUOTIENT_SHIFT = ICP_LOOP_FRACTION + 10;

    phase_t                      phase;
    logic [7:0]                  settle;
    logic [COUNT_BITS-1:0]       count_low;
    logic [4:0]                  bit_index;
    logic [NUMERATOR_BITS-1:0]   remainder;
    logic [NUMERATOR_BITS-1:0]   quotient;
    logic [NUMERATOR_BITS-1:0]   numerator;
    logic [NUMERATOR_BITS-1:0]   dividend;
    logic [COUNT_BITS:0]         trial;
    logic [NUMERATOR_BITS-1:0]   target;

    assign count_length = 9'(KVCO_WINDOW);
    assign busy         = phase != IDLE;

    // ICP_LOOP_PRODUCT x N, with N taken to 10 fraction bits
    assign numerator = NUMERATOR_BITS'(ICP_LOOP_PRODUCT_X16) * NUMERATOR_BITS'({nint, frac[FRACTION_BITS-1 -: 10]});

    // ------------------------------------------------------------------------
    // restoring division, one quotient bit a cycle
    // ------------------------------------------------------------------------

    assign trial = {remainder[COUNT_BITS-1:0], dividend[NUMERATOR_BITS-1]} - {1'b0, kvco_count};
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
                        kvco_count  <= count_low - count_result;
                        if (count_low - count_result == '0 || (count_low - count_result) >> (COUNT_BITS - 1) != 0) begin
                            icp   <= ICP_BITS'(ICP_CODE_RESET);
                            phase <= CENTRE;
                        end else begin
                            remainder <= '0;
                            quotient  <= '0;
                            dividend  <= numerator;
                            bit_index <= 5'(NUMERATOR_BITS - 1);
                            phase     <= DIVIDE;
                        end
                    end

                DIVIDE: begin
                    if (settle != 0) settle <= settle - 8'd1;
                    if (trial[COUNT_BITS]) begin
                        remainder <= {remainder[NUMERATOR_BITS-2:0], dividend[NUMERATOR_BITS-1]};
                        quotient  <= {quotient[NUMERATOR_BITS-2:0], 1'b0};
                    end else begin
                        remainder <= NUMERATOR_BITS'(trial[COUNT_BITS-1:0]);
                        quotient  <= {quotient[NUMERATOR_BITS-2:0], 1'b1};
                    end
                    dividend <= dividend << 1;
                    if (bit_index == 0) phase <= SET;
                    else                bit_index <= bit_index - 5'd1;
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
