// =============================================================================
// undriven_logic.sv  logic stand-in with an undriven DTC code
// =============================================================================

`timescale 1ns / 1ps

module synth_logic (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    input  logic        write,
    input  logic        read,
    output logic [15:0] read_data,
    output logic        locked,
    output logic        cal_fail,
    output logic        regulator_en,
    output logic [3:0]  band,
    output logic [5:0]  icp,
    output logic [5:0]  trim,
    output logic        preset,
    output logic [3:0]  preset_code,
    output logic        pump_enable,
    output logic        window,
    input  logic [9:0]  count,
    input  logic        early,
    input  logic        vtune_low,
    input  logic        vtune_high,
    output logic [1:0]  s,
    output logic [8:0]  code
);

    // every output but the code is held at zero, and three code bits float
    assign {read_data, locked, cal_fail, regulator_en, band, icp, trim} = '0;
    assign {preset, preset_code, pump_enable, window, s} = '0;
    assign code[8:3] = '0;

endmodule
