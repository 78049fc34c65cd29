// =============================================================================
// freq_count.sv  window and difference of the frequency counter
// =============================================================================

`timescale 1ns / 1ps

module freq_count
    import synth_pkg::*;
(
    input  logic                  clk_ref,
    input  logic                  reset_n,
    input  logic                  clear,
    input  logic                  start,
    input  logic [8:0]            length,
    input  logic [COUNT_BITS-1:0] count,
    output logic                  window,
    output logic                  done,
    output logic [COUNT_BITS-1:0] result
);

    // The ripple counter has no clear and only counts while the window is
    // high, so each result is the difference of two readings modulo 1024.
    // Its bits are static when read, COUNT_READ_DELAY cycles after the window
    // closes, and pass a two-flip-flop synchroniser all the same.
    typedef enum logic [1:0] {IDLE, OPEN, WAIT} phase_t;

    phase_t                phase;
    logic [8:0]            remaining;
    logic [COUNT_BITS-1:0] count_sync;
    logic [COUNT_BITS-1:0] first;

    synchroniser #(.WIDTH(COUNT_BITS)) reading (
        .clk_ref, .reset_n, .in(count), .out(count_sync)
    );

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            phase     <= IDLE;
            remaining <= '0;
            first     <= '0;
            window    <= 1'b0;
            done      <= 1'b0;
            result    <= '0;
        end else if (clear) begin
            phase  <= IDLE;
            window <= 1'b0;
            done   <= 1'b0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE:
                    if (start) begin
                        first     <= count_sync;
                        remaining <= length - 9'd1;
                        window    <= 1'b1;
                        phase     <= OPEN;
                    end
                OPEN:
                    if (remaining == 0) begin
                        window    <= 1'b0;
                        remaining <= 9'(COUNT_READ_DELAY + 2);
                        phase     <= WAIT;
                    end else
                        remaining <= remaining - 9'd1;
                WAIT:
                    if (remaining == 0) begin
                        result <= count_sync - first;
                        done   <= 1'b1;
                        phase  <= IDLE;
                    end else
                        remaining <= remaining - 9'd1;
                default:
                    phase <= IDLE;
            endcase
        end

endmodule
