// =============================================================================
// band_search.sv  binary band search by frequency count
// =============================================================================

`timescale 1ns / 1ps

module band_search
    import synth_pkg::*;
(
    input  logic                  clk_ref,
    input  logic                  reset_n,
    input  logic                  clear,
    input  logic                  start,
    input  logic                  preset_ready,
    input  logic [4:0]            nint,
    input  logic [FRACTION_BITS-1:0] frac,
    output logic                  count_start,
    output logic [8:0]            count_length,
    input  logic                  count_done,
    input  logic [COUNT_BITS-1:0] count_result,
    output logic [BAND_BITS-1:0]  band,
    output logic                  busy,
    output logic                  done
);

    // ------------------------------------------------------------------------
    // target count
    // ------------------------------------------------------------------------

    // A fine window counts N x BAND_FINE_WINDOW / COUNT_PRESCALER, here kept
    // with four fraction bits, so every comparison is of fine counts times 16.
    localparam int FINE_SHIFT   = $clog2(BAND_FINE_WINDOW / COUNT_PRESCALER) + 4;
    localparam int COARSE_SHIFT = $clog2(BAND_FINE_WINDOW / BAND_COARSE_WINDOW) + 4;
    localparam int TARGET_BITS  = COUNT_BITS + COARSE_SHIFT;

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;

    phase_t                 phase;
    logic [2:0]             step;
    logic [4:0]             settle;
    logic [BAND_BITS-1:0]   other;
    logic [BAND_BITS-1:0]   decided;
    logic [TARGET_BITS-1:0] target;
    logic [TARGET_BITS-1:0] measured;
    logic [TARGET_BITS-1:0] last_error;
    logic [TARGET_BITS-1:0] error;
    logic                   coarse;
    logic                   fast;

    assign target   = TARGET_BITS'({nint, frac} >> (FRACTION_BITS - FINE_SHIFT));
    assign coarse   = step < 3'(BAND_COARSE_STEPS);
    assign measured = TARGET_BITS'(count_result) << (coarse ? COARSE_SHIFT : 4);
    assign fast     = measured > target;
    assign error    = fast ? measured - target : target - measured;
    assign decided  = fast ? band : band & ~(BAND_BITS'(1) << (2'd3 - step[1:0]));

    // ------------------------------------------------------------------------
    // steps
    // ------------------------------------------------------------------------

    assign count_length = coarse ? 9'(BAND_COARSE_WINDOW) : 9'(BAND_FINE_WINDOW);
    assign busy         = phase != IDLE;

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            phase       <= IDLE;
            step        <= '0;
            settle      <= '0;
            other       <= '0;
            last_error  <= '0;
            band        <= BAND_BITS'(BAND_START);
            count_start <= 1'b0;
            done        <= 1'b0;
        end else if (clear) begin
            phase       <= IDLE;
            count_start <= 1'b0;
            done        <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;
            case (phase)
                IDLE:
                    if (start) begin
                        step   <= '0;
                        band   <= BAND_BITS'(BAND_START);
                        settle <= 5'(BAND_SETTLE - 1);
                        phase  <= SETTLE;
                    end

                // Every step also waits for vtune's preset to settle, since a
                // restart from lock leaves vtune at the old lock point.
                SETTLE:
                    if (settle != 0)
                        settle <= settle - 5'd1;
                    else if (preset_ready) begin
                        count_start <= 1'b1;
                        phase       <= COUNT;
                    end

                // A fast count keeps the trial bit, since more capacitance
                // lowers the frequency. After the fourth step the band of the
                // pair that was not counted is tried, and the nearer one stays.
                COUNT:
                    if (count_done) begin
                        if (step < 3'd4) begin
                            if (step < 3'd3) begin
                                band   <= decided | (BAND_BITS'(1) << (2'd2 - step[1:0]));
                                settle <= 5'(BAND_SETTLE - 1);
                                step   <= step + 3'd1;
                                phase  <= SETTLE;
                            end else if (fast && band == '1) begin
                                phase <= IDLE;
                                done  <= 1'b1;
                            end else begin
                                other      <= band;
                                last_error <= error;
                                band       <= fast ? band + BAND_BITS'(1) : band - BAND_BITS'(1);
                                settle     <= 5'(BAND_SETTLE - 1);
                                step       <= 3'd4;
                                phase      <= SETTLE;
                            end
                        end else begin
                            if (last_error < error || (last_error == error && fast))
                                band <= other;
                            phase <= IDLE;
                            done  <= 1'b1;
                        end
                    end

                default:
                    phase <= IDLE;
            endcase
        end

endmodule
