// =============================================================================
// early_retime.sv  sampler decision retimed onto clk_ref
// =============================================================================

`timescale 1ns / 1ps

module early_retime (
    input  logic clk_ref,
    input  logic reset_n,
    input  logic early,
    output logic early_sync
);

    // The sampler output moves 0.4 to 1.2 ns after the rising edge as the DTC
    // code changes, so it is taken on the falling edge first, then by two
    // flip-flops on the rising edge.
    logic falling;
    logic first;

    always_ff @(negedge clk_ref or negedge reset_n)
        if (!reset_n) falling <= 1'b0;
        else          falling <= early;

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) {early_sync, first} <= 2'b00;
        else          {early_sync, first} <= {first, falling};

endmodule
