// =============================================================================
// balance_trim.sv  sampler balance trim from the decision balance
// =============================================================================

`timescale 1ns / 1ps

module balance_trim
    import synth_pkg::*;
(
    input  logic                 clk_ref,
    input  logic                 reset_n,
    input  logic                 adapt,
    input  logic                 hold,
    input  logic                 early,
    input  logic                 far,
    output logic [TRIM_BITS-1:0] trim,
    output logic                 at_end
);

    // In lock the pump holds zero net charge, so a sampler whose decision
    // point sits there splits early and late evenly. A surplus of early
    // decisions adds capacitance on the arbiter's div input, which delays div.
    // A block in which the far arbiter has flagged does not step, because
    // such an error is a phase transient, not the sampler's offset.
    logic [8:0]        cycle;
    logic              far_seen;
    logic              quiet;
    logic signed [9:0] balance;
    logic signed [9:0] next_balance;

    assign next_balance = early ? balance + 10'sd1 : balance - 10'sd1;
    assign quiet        = !far && !far_seen;

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            cycle    <= '0;
            balance  <= '0;
            far_seen <= 1'b0;
            trim     <= TRIM_BITS'(TRIM_RESET);
        end else if (!adapt || hold) begin
            cycle    <= '0;
            balance  <= '0;
            far_seen <= 1'b0;
        end else if (cycle == 9'(TRIM_BLOCK - 1)) begin
            cycle    <= '0;
            balance  <= '0;
            far_seen <= 1'b0;
            if (quiet && next_balance > 10'(TRIM_THRESHOLD) && trim != TRIM_BITS'(TRIM_MAX))
                trim <= trim + TRIM_BITS'(1);
            else if (quiet && next_balance < -10'(TRIM_THRESHOLD) && trim != TRIM_BITS'(TRIM_MIN))
                trim <= trim - TRIM_BITS'(1);
        end else begin
            cycle    <= cycle + 9'd1;
            balance  <= next_balance;
            far_seen <= far_seen | far;
        end

    assign at_end = adapt && (trim == TRIM_BITS'(TRIM_MIN) || trim == TRIM_BITS'(TRIM_MAX));

endmodule
