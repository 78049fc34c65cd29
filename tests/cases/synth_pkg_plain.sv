// package of plain constants, for the parser test
package synth_pkg;
    // comments and blank lines are skipped

    localparam int  COUNT_BITS     = 10;
    localparam int  GAIN_RESET     = 30_720;   // underscore allowed
    localparam int  TRIM_MAX       = 6'd63;
    localparam real REFERENCE_MHZ  = 125.0;
    localparam real KVCO_FRACTION  = -3.33e-1;
endpackage
