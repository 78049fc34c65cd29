// =============================================================================
// registers.sv  register block on the synchronous parallel port
// =============================================================================

`timescale 1ns / 1ps

module registers
    import synth_pkg::*;
(
    input  logic                       clk_ref,
    input  logic                       reset_n,
    input  logic [ADDRESS_BITS-1:0]    address,
    input  logic [DATA_BITS-1:0]       write_data,
    input  logic                       write,
    input  logic                       read,
    output logic [DATA_BITS-1:0]       read_data,

    output logic                       enable,
    output logic                       apply,
    output logic                       load,
    output logic                       lms_hold,
    output logic                       trim_hold,
    output logic [4:0]                 nint,
    output logic [FRACTION_BITS-1:0]   frac,
    output logic [GAIN_BITS-1:0]       gain_start,
    output logic signed [BOW_BITS-1:0] bow_start,

    input  logic [2:0]                 state,
    input  logic                       locked,
    input  logic                       cal_fail,
    input  logic [BAND_BITS-1:0]       band,
    input  logic [ICP_BITS-1:0]        icp,
    input  logic [TRIM_BITS-1:0]       trim,
    input  logic [COUNT_BITS-1:0]      kvco_count,
    input  logic [GAIN_BITS-1:0]       gain,
    input  logic signed [BOW_BITS-1:0] bow
);

    // The channel is written to shadow registers and taken over by a write
    // of CONTROL with the apply bit, so the modulator never sees half a
    // fraction. Apply also restarts the sequence from band search.
    logic [4:0]               nint_shadow;
    logic [FRACTION_BITS-1:0] frac_shadow;
    logic                     nint_valid;

    assign nint_valid = write_data[4:0] >= 5'(NINT_MIN) && write_data[4:0] <= 5'(NINT_MAX);

    // ------------------------------------------------------------------------
    // writes
    // ------------------------------------------------------------------------

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            enable      <= 1'b0;
            apply       <= 1'b0;
            load        <= 1'b0;
            lms_hold    <= 1'b0;
            trim_hold   <= 1'b0;
            nint_shadow <= 5'(NINT_MIN);
            frac_shadow <= FRACTION_BITS'(1) << (FRACTION_BITS - 1);
            nint        <= 5'(NINT_MIN);
            frac        <= FRACTION_BITS'(1) << (FRACTION_BITS - 1);
            gain_start  <= GAIN_BITS'(GAIN_RESET);
            bow_start   <= BOW_BITS'(BOW_RESET);
        end else begin
            apply <= 1'b0;
            load  <= write && (int'(address) == ADDRESS_GAIN || int'(address) == ADDRESS_BOW);
            if (write)
                case (int'(address))
                    ADDRESS_CONTROL: begin
                        enable    <= write_data[CONTROL_ENABLE];
                        lms_hold  <= write_data[CONTROL_LMS_HOLD];
                        trim_hold <= write_data[CONTROL_TRIM_HOLD];
                        if (write_data[CONTROL_APPLY]) begin
                            nint  <= nint_shadow;
                            frac  <= frac_shadow;
                            apply <= 1'b1;
                        end
                    end
                    // an integer part outside 28 to 29 is ignored
                    ADDRESS_NINT:      if (nint_valid) nint_shadow <= write_data[4:0];
                    ADDRESS_FRAC_LOW:  frac_shadow[15:0] <= write_data;
                    ADDRESS_FRAC_HIGH: frac_shadow[FRACTION_BITS-1:16] <= write_data[FRACTION_BITS-17:0];
                    ADDRESS_GAIN:      gain_start <= write_data;
                    ADDRESS_BOW:       bow_start <= write_data[BOW_BITS-1:0];
                    default: ;
                endcase
        end

    // ------------------------------------------------------------------------
    // reads
    // ------------------------------------------------------------------------

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n)
            read_data <= '0;
        else if (read)
            case (int'(address))
                ADDRESS_CONTROL:   read_data <= DATA_BITS'({trim_hold, lms_hold, 1'b0, enable});
                ADDRESS_NINT:      read_data <= DATA_BITS'(nint_shadow);
                ADDRESS_FRAC_LOW:  read_data <= frac_shadow[15:0];
                ADDRESS_FRAC_HIGH: read_data <= DATA_BITS'(frac_shadow[FRACTION_BITS-1:16]);
                ADDRESS_GAIN:      read_data <= gain_start;
                ADDRESS_BOW:       read_data <= DATA_BITS'(bow_start);
                ADDRESS_STATUS:    read_data <= DATA_BITS'({cal_fail, locked, state});
                ADDRESS_BAND:      read_data <= DATA_BITS'(band);
                ADDRESS_ICP:       read_data <= DATA_BITS'(icp);
                ADDRESS_TRIM:      read_data <= DATA_BITS'(trim);
                ADDRESS_KVCO:      read_data <= DATA_BITS'(kvco_count);
                ADDRESS_GAIN_NOW:  read_data <= gain;
                ADDRESS_BOW_NOW:   read_data <= DATA_BITS'(bow);
                default:           read_data <= '0;
            endcase

endmodule
