// package with one unreadable constant, for the parser test
package synth_pkg;
    localparam int  COUNT_BITS  = 10;
    localparam int  BAND_START  = 8 + 0;
endpackage
