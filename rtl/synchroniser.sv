// =============================================================================
// synchroniser.sv  two-flip-flop synchroniser for static flags
// =============================================================================

`timescale 1ns / 1ps

module synchroniser #(
    parameter int WIDTH = 1
) (
    input  logic             clk_ref,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    logic [WIDTH-1:0] first;

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) {out, first} <= '0;
        else          {out, first} <= {first, in};

endmodule
