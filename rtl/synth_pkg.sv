// =============================================================================
// synth_pkg.sv  constants shared by the logic and the model
// =============================================================================

// Every value stands on its own line as a plain literal, because the
// phase-domain model reads this file with a line parser.

`timescale 1ns / 1ps

package synth_pkg;

    // ------------------------------------------------------------------------
    // clock and divider
    // ------------------------------------------------------------------------

    localparam real REFERENCE_MHZ         = 125.0;
    localparam int  NINT_MIN              = 28;
    localparam int  NINT_MAX              = 29;
    localparam int  FRACTION_BITS         = 20;
    localparam int  PROGRAM_COUNT         = 7;
    localparam int  COUNT_PRESCALER       = 4;

    // ------------------------------------------------------------------------
    // start-up
    // ------------------------------------------------------------------------

    // vtune is preset to level PRESET_START_CODE from the regulators' start
    // through band search, so the fine steps of the search see a settled
    // vtune. Level k of the filter's preset is vdd x (PRESET_LOW_FRACTION +
    // k x (PRESET_HIGH_FRACTION - PRESET_LOW_FRACTION) / 15).
    localparam int  REGULATOR_START       = 125;
    localparam int  PRESET_BITS           = 4;
    localparam int  PRESET_START_CODE     = 8;
    localparam real PRESET_LOW_FRACTION   = 0.333;
    localparam real PRESET_HIGH_FRACTION  = 0.625;
    localparam int  PRESET_SETTLE         = 60;
    localparam int  PRESET_SETTLE_ACQ     = 48;

    // ------------------------------------------------------------------------
    // frequency counter
    // ------------------------------------------------------------------------

    localparam int  COUNT_BITS            = 10;
    localparam int  COUNT_READ_DELAY      = 4;
    localparam int  COUNT_TOLERANCE       = 2;

    // ------------------------------------------------------------------------
    // band search
    // ------------------------------------------------------------------------

    // Four binary steps from band 8, then a fifth step that counts the other
    // band of the last pair and keeps the nearer one. A higher band code adds
    // tank capacitance and lowers the frequency.
    localparam int  BAND_BITS             = 4;
    localparam int  BAND_START            = 8;
    localparam int  BAND_STEPS            = 5;
    localparam int  BAND_COARSE_STEPS     = 3;
    localparam int  BAND_COARSE_WINDOW    = 64;
    localparam int  BAND_FINE_WINDOW      = 128;
    localparam int  BAND_SETTLE           = 16;

    // ------------------------------------------------------------------------
    // Kvco count and loop gain
    // ------------------------------------------------------------------------

    // The two counts are made with vtune preset to codes 0 and 15 (0.333 and
    // 0.625 vdd, the same levels as PRESET_LOW_FRACTION and
    // PRESET_HIGH_FRACTION, which the model still reads under these names).
    // Frequency falls as vtune rises, so code 0 gives the larger count.
    localparam int  KVCO_WINDOW           = 256;
    localparam int  KVCO_SETTLE           = 48;
    localparam real KVCO_LOW_FRACTION     = 0.333;
    localparam real KVCO_HIGH_FRACTION    = 0.625;

    // The pump gives ICP_UNIT_UA x (ICP_BASE_UNITS + icp[4:0]), raised by
    // ICP_RANGE_HIGH / ICP_RANGE_LOW when icp[5] is set. The target current is
    // ICP_LOOP_PRODUCT x N / kvco_count in fine units of ICP_UNIT_UA /
    // ICP_RANGE_LOW (30.4 uA x N / kvco_count), which holds Icp x Kvco / N,
    // and the code nearest to it in current is taken. The product puts the
    // middle of the model's bandwidth at tt on 1.0 MHz. The unit is the
    // fit over all 64 codes in the cp bench at tt, and the reset code gives
    // 46.4 uA.
    localparam int  ICP_BITS              = 6;
    localparam int  ICP_CODE_MIN          = 0;
    localparam int  ICP_CODE_MAX          = 63;
    localparam int  ICP_CODE_RESET        = 32;
    localparam real ICP_UNIT_UA           = 0.844;
    localparam int  ICP_BASE_UNITS        = 22;
    localparam int  ICP_RANGE_LOW         = 16;
    localparam int  ICP_RANGE_HIGH        = 40;
    localparam int  ICP_LOOP_PRODUCT_X16  = 9221;
    localparam int  ICP_LOOP_FRACTION     = 4;

    // The target current is divided by the local Kvco over the chord's, at
    // the lock point's place x in the chord, x = (count_low - N x KVCO_WINDOW
    // / COUNT_PRESCALER) / kvco_count, clamped to 0..1 and kept with
    // KVCO_PLACE_BITS bits. KVCO_SHAPE_0 to _8 hold that ratio at x = 0, 1/8,
    // .. 1 with KVCO_SHAPE_FRACTION bits, and it is interpolated between them.
    localparam int  KVCO_PLACE_BITS       = 7;
    localparam int  KVCO_SHAPE_POINTS     = 9;
    localparam int  KVCO_SHAPE_FRACTION   = 8;
    localparam int  KVCO_SHAPE_BITS       = 10;

    // kvco_shape begin: generated by tools/kvco_shape.py, do not edit
    // from vco bench on e603ee7, schematic (tt bands 0,15; tt_cold bands 0,15; tt_hot bands 0,15; slow_hot bands 0,15; slow_cold bands 0,15; fast_cold bands 0,15; fast_hot bands 0,15), middle of the corners' shapes, each within 15.6 %
    localparam int  KVCO_SHAPE_0          = 261;
    localparam int  KVCO_SHAPE_1          = 259;
    localparam int  KVCO_SHAPE_2          = 256;
    localparam int  KVCO_SHAPE_3          = 254;
    localparam int  KVCO_SHAPE_4          = 253;
    localparam int  KVCO_SHAPE_5          = 254;
    localparam int  KVCO_SHAPE_6          = 256;
    localparam int  KVCO_SHAPE_7          = 258;
    localparam int  KVCO_SHAPE_8          = 260;
    // kvco_shape end

    // ------------------------------------------------------------------------
    // acquisition and lock detection
    // ------------------------------------------------------------------------

    // The phase error decays with R1 C1 (2.3 us) for up to 3000 cycles after
    // the pump starts, which sets the time-out. The window flags are ignored
    // for ACQUIRE_SETTLE cycles, because the divider's free phase can leave
    // nearly a reference period of error, and the first pump pulses then
    // swing vtune across a threshold through R1 for up to 100 cycles.
    localparam int  ACQUIRE_SETTLE        = 128;
    localparam int  ACQUIRE_TIMEOUT       = 3000;
    localparam int  CALIBRATE_CYCLES      = 256;

    // Lock is taken at the end of a trim block when the balance trim has
    // held within LOCK_TRIM_SPREAD codes over the last LOCK_HOLD_BLOCKS
    // blocks, with no run of LOCK_RUN cycles of one sign and no window flag
    // in them. A converged trim limit-cycles between two codes, and with the
    // balance between codes each code holds one sign for its whole block,
    // so the spread is one code and the runs are one block. One trim step
    // can move the decision point past the whole spread of the error until
    // the next block steps it back, so LOCK_RUN is two blocks. Four blocks
    // (2 us) see a walk of one step a block as a spread of three.
    localparam int  LOCK_HOLD_BLOCKS      = 4;
    localparam int  LOCK_TRIM_SPREAD      = 1;
    localparam int  LOCK_RUN              = 128;

    // The phase-domain model's lock detector still counts LOCK_MIN_CHANGES
    // sign changes in LOCK_WINDOW cycles. The logic no longer reads them.
    localparam int  LOCK_WINDOW           = 128;
    localparam int  LOCK_MIN_CHANGES      = 16;

    // Loss of lock is the far arbiter's flag held for LOSS_CYCLES cycles in
    // a row, or a window flag. The sign alone never ends lock.
    localparam int  LOSS_CYCLES           = 64;

    // A channel whose fraction lies within CAL_NEAR of an integer acquires
    // and calibrates CAL_OFFSET further towards the middle, where the
    // residue's tone (3.9 MHz) lies above the loop's band, for
    // CAL_START_CYCLES from the LMS's start. The gain and bow are then held,
    // the fraction returns to the channel's and lock is judged again. The
    // LMS starts with the trim, so the calibration also spans the phase
    // tail of acquisition, in which the decisions carry little of the gain
    // error. The geared steps then cover the 55 % from GAIN_RESET to the
    // fast corner's gain in 460 cycles if every block agrees, and the last
    // half percent comes at the base step through the trim's dither.
    // 1024 cycles left up to 0.47 % of gain error and 1536 at most 0.10 %
    // (logic bench, near_gain_fast at tt, plant seeds 1 to 3, e08dd1d with
    // each value), against 0.3 % of the spur budget. CAL_OFFSET sets the
    // return's frequency step (3.9 MHz), whose phase tail sets the time to
    // lock again.
    localparam int  CAL_NEAR              = 32768;
    localparam int  CAL_OFFSET            = 32768;
    localparam int  CAL_START_CYCLES      = 1536;

    // Rising edges of clk_ref from the reference edge that the sampler judged
    // to the edge on which the logic acts on its decision (falling-edge
    // retiming, then two flip-flops).
    localparam int  SAMPLER_LATENCY       = 3;

    // ------------------------------------------------------------------------
    // modulator and DTC code
    // ------------------------------------------------------------------------

    localparam int  RESIDUE_BITS          = 12;
    localparam int  CODE_BITS             = 9;
    localparam int  CODE_CENTRE           = 255;

    // ------------------------------------------------------------------------
    // sign-sign LMS of DTC gain and bow
    // ------------------------------------------------------------------------

    // Gain is in DTC codes per oscillator period with GAIN_FRACTION bits. Bow
    // is the code added at half a residue, shaped as 4 r (1 - r), signed with
    // BOW_FRACTION bits.
    localparam int  GAIN_BITS             = 16;
    localparam int  GAIN_FRACTION         = 7;
    localparam int  GAIN_RESET            = 30720;
    localparam int  GAIN_MIN              = 8192;
    localparam int  GAIN_MAX              = 57344;
    localparam int  LMS_GAIN_STEP         = 4;
    localparam int  BOW_BITS              = 10;
    localparam int  BOW_FRACTION          = 4;
    localparam int  BOW_RESET             = 0;
    localparam int  BOW_MIN               = -512;
    localparam int  BOW_MAX               = 511;
    localparam int  LMS_BOW_STEP          = 1;

    // Each coefficient's step is geared by a factor from 1 to LMS_GEAR_TOP,
    // doubled after a block of LMS_GEAR_BLOCK updates whose net moves reach
    // LMS_GEAR_AGREE and halved after any other block, because the gain
    // found at slow and fast lies up to 55 % from GAIN_RESET.
    localparam int  LMS_GEAR_BLOCK        = 64;
    localparam int  LMS_GEAR_AGREE        = 24;
    localparam int  LMS_GEAR_TOP          = 16;

    // ------------------------------------------------------------------------
    // balance trim
    // ------------------------------------------------------------------------

    // Every TRIM_BLOCK cycles the trim steps by one when early and late
    // decisions differ by more than TRIM_THRESHOLD, twice the spread of a
    // block of random decisions. A higher code adds capacitance on the
    // arbiter's div input and delays div. The trim adapts from acquisition
    // on, and the short block lets it come back within a few hundred cycles
    // after it has followed the phase tail of acquisition.
    localparam int  TRIM_BITS             = 6;
    localparam int  TRIM_MIN              = 0;
    localparam int  TRIM_MAX              = 63;
    localparam int  TRIM_RESET            = 32;
    localparam int  TRIM_BLOCK            = 64;
    localparam int  TRIM_THRESHOLD        = 16;

    // ------------------------------------------------------------------------
    // register port
    // ------------------------------------------------------------------------

    localparam int  ADDRESS_BITS          = 4;
    localparam int  DATA_BITS             = 16;
    localparam int  ADDRESS_CONTROL       = 0;
    localparam int  ADDRESS_NINT          = 1;
    localparam int  ADDRESS_FRAC_LOW      = 2;
    localparam int  ADDRESS_FRAC_HIGH     = 3;
    localparam int  ADDRESS_GAIN          = 4;
    localparam int  ADDRESS_BOW           = 5;
    localparam int  ADDRESS_STATUS        = 6;
    localparam int  ADDRESS_BAND          = 7;
    localparam int  ADDRESS_ICP           = 8;
    localparam int  ADDRESS_TRIM          = 9;
    localparam int  ADDRESS_KVCO          = 10;
    localparam int  ADDRESS_GAIN_NOW      = 11;
    localparam int  ADDRESS_BOW_NOW       = 12;

    localparam int  CONTROL_ENABLE        = 0;
    localparam int  CONTROL_APPLY         = 1;
    localparam int  CONTROL_LMS_HOLD      = 2;
    localparam int  CONTROL_TRIM_HOLD     = 3;

endpackage
