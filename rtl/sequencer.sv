// =============================================================================
// sequencer.sv  start-up, acquisition and relock sequence
// =============================================================================

`timescale 1ns / 1ps

module sequencer
    import synth_pkg::*;
(
    input  logic                   clk_ref,
    input  logic                   reset_n,
    input  logic                   enable,
    input  logic                   apply,
    input  logic                   in_chord,
    input  logic                   search_done,
    input  logic                   kvco_done,
    input  logic                   gain_preset,
    input  logic [PRESET_BITS-1:0] gain_preset_code,
    input  logic                   count_done,
    input  logic [COUNT_BITS-1:0]  count_result,
    input  logic                   near,
    input  logic                   in_lock,
    input  logic                   far_lost,
    input  logic                   railed,
    output logic [2:0]             state,
    output logic                   clear,
    output logic                   regulator_en,
    output logic                   preset,
    output logic [PRESET_BITS-1:0] preset_code,
    output logic                   preset_ready,
    output logic                   search_start,
    output logic                   kvco_start,
    output logic                   count_start,
    output logic [8:0]             count_length,
    output logic                   modulator_run,
    output logic                   lock_enable,
    output logic                   adapt,
    output logic                   cal_shift,
    output logic                   rescale,
    output logic                   locked
);

    // ------------------------------------------------------------------------
    // states
    // ------------------------------------------------------------------------

    localparam logic [2:0] IDLE      = 3'd0;
    localparam logic [2:0] START     = 3'd1;
    localparam logic [2:0] SEARCH    = 3'd2;
    localparam logic [2:0] KVCO      = 3'd3;
    localparam logic [2:0] ACQUIRE   = 3'd4;
    localparam logic [2:0] CALIBRATE = 3'd5;
    localparam logic [2:0] LOCKED    = 3'd6;
    localparam logic [2:0] SETTLE    = 3'd7;

    // In lock every divider cycle holds PROGRAM_COUNT prescaler cycles,
    // whatever the swallow count, so a fine window must count this.
    localparam int LOCK_COUNT = PROGRAM_COUNT * BAND_FINE_WINDOW;

    logic [11:0]            timer;
    logic [8:0]             preset_time;
    logic [6:0]             settle;
    logic                   count_good;
    logic                   count_passed;
    logic                   count_error;
    logic                   lost;
    logic                   railed_early;
    logic                   flush;
    logic                   search_pending;
    logic                   gain_pending;
    logic                   start_level;
    logic                   preset_next;
    logic [PRESET_BITS-1:0] preset_code_next;

    assign count_error  = count_result > COUNT_BITS'(LOCK_COUNT + COUNT_TOLERANCE)
                       || count_result < COUNT_BITS'(LOCK_COUNT - COUNT_TOLERANCE);
    assign count_length = 9'(BAND_FINE_WINDOW);

    // A restart without START clears the counter, the search and the Kvco
    // count for one cycle, and their start pulses follow in the next.
    assign clear         = state == IDLE || state == START || flush;
    assign preset_ready  = preset_time == 9'(PRESET_SETTLE);
    assign modulator_run = state >= ACQUIRE;
    assign adapt         = (state == ACQUIRE && lock_enable) || state == CALIBRATE
                        || (state == LOCKED && !near);
    assign cal_shift     = near && (state == ACQUIRE || state == CALIBRATE);
    assign lost          = lock_enable && (far_lost || railed);
    assign railed_early  = lock_enable && railed;

    // ------------------------------------------------------------------------
    // outputs to the analog blocks and the pins
    // ------------------------------------------------------------------------

    // These leave the logic, so they come from flip-flops: a decode of the
    // state could glitch as several state bits change, and a glitch on the
    // preset would kick vtune. The pump stays off through the presets, the
    // counts and the icp division, which leave vtune to the presets alone.
    assign start_level      = state == START || state == SEARCH;
    assign preset_next      = start_level || gain_preset;
    assign preset_code_next = start_level ? PRESET_BITS'(PRESET_START_CODE) : gain_preset_code;

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            regulator_en <= 1'b0;
            preset       <= 1'b0;
            preset_code  <= PRESET_BITS'(PRESET_START_CODE);
            locked       <= 1'b0;
        end else begin
            regulator_en <= state != IDLE;
            preset       <= preset_next;
            preset_code  <= preset_code_next;
            locked       <= state == LOCKED;
        end

    // ------------------------------------------------------------------------
    // preset time
    // ------------------------------------------------------------------------

    // counted from the pins' last change of level
    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n)                            preset_time <= '0;
        else if (!preset || !preset_next)        preset_time <= '0;
        else if (preset_code != preset_code_next) preset_time <= '0;
        else if (!preset_ready)                  preset_time <= preset_time + 9'd1;

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------

    // A loss of lock, a time-out or a count error goes back to band search
    // with the regulators left on. A channel write goes straight to the
    // lock-point preset when the band's kept chord holds the new channel,
    // and to band search otherwise. Long runs of one sign are normal while
    // the loop pulls in, so acquisition ends early only on a window flag.
    // The LMS adapts from the trim's start. A near-integer channel
    // acquires and calibrates on the start-up fraction, then settles back
    // on its own with the LMS held. The far arbiter is ignored while it
    // settles, because the frequency step of the return takes the phase
    // error well past the arbiter's offset.
    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            state          <= IDLE;
            timer          <= '0;
            settle         <= '0;
            count_good     <= 1'b0;
            count_passed   <= 1'b0;
            lock_enable    <= 1'b0;
            search_start   <= 1'b0;
            kvco_start     <= 1'b0;
            count_start    <= 1'b0;
            flush          <= 1'b0;
            search_pending <= 1'b0;
            gain_pending   <= 1'b0;
            rescale        <= 1'b0;
        end else begin
            search_start   <= search_pending;
            kvco_start     <= gain_pending;
            count_start    <= 1'b0;
            flush          <= 1'b0;
            search_pending <= 1'b0;
            gain_pending   <= 1'b0;
            rescale        <= 1'b0;

            if (!enable) begin
                state       <= IDLE;
                lock_enable <= 1'b0;
            end else if (state == IDLE) begin
                state       <= START;
                timer       <= 12'(REGULATOR_START - 1);
                lock_enable <= 1'b0;
            end else if (apply && state != START) begin
                lock_enable <= 1'b0;
                flush       <= 1'b1;
                if (in_chord && state != SEARCH) begin
                    state        <= KVCO;
                    gain_pending <= 1'b1;
                end else begin
                    state          <= SEARCH;
                    search_pending <= 1'b1;
                end
            end else
                case (state)
                    START:
                        if (timer != 0) timer <= timer - 12'd1;
                        else begin
                            search_start <= 1'b1;
                            state        <= SEARCH;
                        end

                    SEARCH:
                        if (search_done) begin
                            kvco_start <= 1'b1;
                            state      <= KVCO;
                        end

                    KVCO:
                        if (kvco_done) begin
                            timer        <= 12'(ACQUIRE_TIMEOUT - 1);
                            settle       <= 7'(ACQUIRE_SETTLE - 1);
                            count_good   <= 1'b0;
                            count_passed <= 1'b0;
                            state        <= ACQUIRE;
                        end

                    // The LMS and the trim start together. A near-integer
                    // channel then calibrates for CAL_START_CYCLES on its
                    // start-up fraction, whether or not the loop has locked.
                    ACQUIRE: begin
                        if (settle != 0) settle <= settle - 7'd1;
                        else if (!lock_enable) begin
                            lock_enable <= 1'b1;
                            count_start <= 1'b1;
                        end
                        // two counts in a row must pass, since a window that
                        // spans the moment of lock can pass on its own
                        if (count_done) begin
                            count_passed <= !count_error;
                            count_good   <= !count_error && count_passed;
                            count_start  <= 1'b1;
                        end

                        if (railed_early || timer == 0) begin
                            state          <= SEARCH;
                            flush          <= 1'b1;
                            search_pending <= 1'b1;
                            lock_enable    <= 1'b0;
                        end else if (near && settle == 0 && !lock_enable) begin
                            timer <= 12'(CAL_START_CYCLES - 1);
                            state <= CALIBRATE;
                        end else if (!near && in_lock && count_good) begin
                            timer <= 12'(CALIBRATE_CYCLES - 1);
                            state <= CALIBRATE;
                        end else
                            timer <= timer - 12'd1;
                    end

                    // An ordinary channel is in lock here and leaves on a
                    // loss or a count error. A near-integer one is still
                    // acquiring, so only a railed vtune ends it early.
                    CALIBRATE: begin
                        if (count_done) begin
                            count_passed <= !count_error;
                            count_good   <= !count_error && count_passed;
                            count_start  <= 1'b1;
                        end
                        if (near ? railed_early : lost || (count_done && count_error)) begin
                            state          <= SEARCH;
                            flush          <= 1'b1;
                            search_pending <= 1'b1;
                            lock_enable    <= 1'b0;
                        end else if (timer != 0)
                            timer <= timer - 12'd1;
                        else if (near) begin
                            timer       <= 12'(ACQUIRE_TIMEOUT - 1);
                            lock_enable <= 1'b0;
                            rescale     <= 1'b1;
                            state       <= SETTLE;
                        end else
                            state <= LOCKED;
                    end

                    // The detector starts afresh, one cycle after it was
                    // cleared, and the counts go on as in acquisition.
                    SETTLE: begin
                        if (count_done) begin
                            count_passed <= !count_error;
                            count_good   <= !count_error && count_passed;
                            count_start  <= 1'b1;
                        end
                        if (railed_early || timer == 0) begin
                            state          <= SEARCH;
                            flush          <= 1'b1;
                            search_pending <= 1'b1;
                            lock_enable    <= 1'b0;
                        end else begin
                            timer <= timer - 12'd1;
                            if (!lock_enable)                lock_enable <= 1'b1;
                            else if (in_lock && count_good)  state <= LOCKED;
                        end
                    end

                    LOCKED:
                        if (lost) begin
                            state          <= SEARCH;
                            flush          <= 1'b1;
                            search_pending <= 1'b1;
                            lock_enable    <= 1'b0;
                        end

                    default:
                        state <= IDLE;
                endcase
        end

endmodule
