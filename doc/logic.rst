================
assay-tank logic
================

1. Design
=========

The logic runs on clk_ref (125 MHz) with one asynchronous reset, rst_n, which
is synchronised inside. The sequencer starts the regulators, presets vtune,
runs band search and the Kvco count, sets icp, presets vtune to the
expected lock point, and then starts the pump and the modulator together
while the lock detector watches the sampler and the window comparator. The
two Kvco counts of every band are kept from reset, so a band is counted only
once, and a channel write that stays within the band's kept chord goes
straight to the lock-point preset. The balance trim and the sign-sign LMS
of DTC gain and bow adapt with the lock detector from early in acquisition,
and lock is judged from the trim code holding still. The LMS steps are
geared up while the moves agree, and locked is asserted after the
calibration time. A near-integer channel is acquired and calibrated on a
start-up fraction further from the integer for a fixed time, and locked
follows once the loop has settled back on the channel. Loss of lock is taken from a second arbiter beside the
sampler, whose flag marks a phase error beyond its offset, and from the
window comparator. The modulator and its DTC code run on the falling edge of
clk_ref.
Every constant that the phase-domain model also needs is held in the
package synth_pkg, one literal a line.

The modules are listed below, one a file in rtl/.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Module
     - Function
   * - synth_logic
     - top level
   * - reset_sync
     - reset synchroniser, asynchronous assertion
   * - early_retime
     - sampler decision or far flag on the falling edge, then two
       flip-flops
   * - synchroniser
     - two flip-flops for the window flags and the counter's bits
   * - registers
     - register block on the synchronous parallel port
   * - sequencer
     - start-up, acquisition and relock sequence
   * - freq_count
     - counter window and the difference of two readings
   * - band_search
     - four binary steps on band[3:0] and a fifth to the nearer band
   * - loop_gain
     - Kvco count at preset codes 0 and 15, kept counts of every band, icp
       code and lock-point preset
   * - lock_detect
     - lock from the trim code, sign runs and window flags over the last
       trim blocks, loss of lock from the far flag
   * - dsm
     - first-order modulator, DTC code with shaped rounding error
   * - dtc_lms
     - sign-sign LMS of DTC gain and bow
   * - balance_trim
     - sampler balance trim from the decision balance, held in blocks with
       the far flag

2. Ports
========

The top level has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Description
   * - clk_ref
     - in
     - 125 MHz reference clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - address[3:0], write_data[15:0], write, read
     - in
     - register port, sampled on the rising edge
   * - read_data[15:0]
     - out
     - register read, valid one cycle after read
   * - locked, cal_fail
     - out
     - status
   * - regulator_en
     - out
     - regulator enable, asserted from the start of the sequence
   * - band[3:0]
     - out
     - capacitor bank code, a higher code gives a lower frequency
   * - icp[5:0]
     - out
     - pump current code, ICP_UNIT_UA x (ICP_BASE_UNITS + icp[4:0]), x
       ICP_RANGE_HIGH / ICP_RANGE_LOW with icp[5] (0.844 uA, 22 and 40/16
       from the cp bench at tt, so 18.6 to 111 uA)
   * - trim[5:0]
     - out
     - balance trim on the arbiter's div input, a higher code delays div
   * - preset, preset_code[3:0]
     - out
     - filter preset enable and its level, vdd x (0.333 + code x 0.292 / 15)
   * - pump_enable
     - out
     - pump on, from the falling edge one period before the modulator's
       first step; the PFD's release flip-flops release the counters on the
       second ref_d edge that sees it, and while it is low the PFD and the
       counters are held
   * - window, count[9:0]
     - out, in
     - frequency counter window and count
   * - early
     - in
     - sampler decision, high when div leads the delayed reference
   * - far
     - in
     - far arbiter's flag, high when div leads the delayed reference by
       more than the arbiter's offset (30 to 40 ps)
   * - vtune_low, vtune_high
     - in
     - window comparator flags
   * - s[1:0], code[8:0]
     - out
     - swallow count and DTC code, written on the falling edge

3. Registers
============

The register map is given below. Writes to the channel go to shadow
registers and take effect when CONTROL is written with the apply bit, which
starts the sequence again as section 4 describes. A write to GAIN or BOW
loads that start value into the LMS at once. Otherwise the LMS keeps its
coefficients through a relock.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 64

   * - Address
     - Name
     - Access
     - Contents
   * - 0
     - CONTROL
     - read, write
     - bit 0 enable, bit 1 apply (reads 0), bit 2 LMS hold, bit 3 trim hold
   * - 1
     - NINT
     - read, write
     - integer part, 28 or 29 (other values are ignored)
   * - 2, 3
     - FRAC_LOW, FRAC_HIGH
     - read, write
     - 20-bit fraction, bits 15:0 and 19:16
   * - 4
     - GAIN
     - read, write
     - LMS start gain in DTC codes per oscillator period, 7 fraction bits
   * - 5
     - BOW
     - read, write
     - LMS start bow in DTC codes, signed, 4 fraction bits
   * - 6
     - STATUS
     - read
     - bits 2:0 state (section 4), bit 3 locked, bit 4 cal_fail
   * - 7 to 10
     - BAND, ICP, TRIM, KVCO
     - read
     - chosen band, icp code, trim code, Kvco count of the last band used
   * - 11, 12
     - GAIN_NOW, BOW_NOW
     - read
     - LMS coefficients in use

4. Sequence
===========

The states and their lengths are listed below. The lengths are those of the
sequencer testbench (Icarus, logic with a plant model in which the loop locks
400 cycles after the modulator starts) on the first start from reset.

.. list-table::
   :header-rows: 1
   :widths: 8 14 48 30

   * - State
     - Name
     - Action
     - Length
   * - 0
     - IDLE
     - all off, until enable
     -
   * - 1
     - START
     - regulators on, vtune preset to code 8
     - 125 cycles (1 us)
   * - 2
     - SEARCH
     - band search at preset code 8, S held at 0
     - 575 cycles (4.60 us)
   * - 3
     - KVCO
     - counts at preset codes 0 and 15 unless the band's counts are kept,
       then icp set while vtune is preset to the lock point
     - 661 cycles (5.29 us), 44 cycles (0.35 us) with kept counts
   * - 4
     - ACQUIRE
     - pump and modulator run, flags seen, trim and LMS adapted from 128
       cycles on, lock from the trim code (section 4.4) and two good counts;
       a near-integer channel leaves as the LMS starts
     - at least 402 cycles, at most 3000; 128 on a near-integer channel
   * - 5
     - CALIBRATE
     - LMS and trim adapt; count checks, far flag and window flags in lock,
       window flags alone on a near-integer channel
     - 256 cycles, 1536 on a near-integer channel
   * - 6
     - LOCKED
     - locked asserted, LMS adapts except on a near-integer channel, far
       flag and window flags
     -
   * - 7
     - SETTLE
     - near-integer channel back on its own fraction, LMS held, lock and
       two good counts judged afresh, window flags
     - at least 258 cycles, at most 3000

4.1 Presets
-----------

The filter's preset takes one of 16 levels, vdd x (PRESET_LOW_FRACTION +
k x (PRESET_HIGH_FRACTION - PRESET_LOW_FRACTION) / 15) for code k, so codes
0 and 15 are the Kvco count levels (0.333 and 0.625 vdd) and code 8 is the
start level (0.489 vdd). Code 8 is held from START through band search, and
every step of the search waits until the preset has held one code for
PRESET_SETTLE cycles, so a search that starts from a lock point sees a
settled vtune. Each Kvco count waits KVCO_SETTLE cycles after its code is
set. Before acquisition the preset moves to the code nearest 15 x x, where x
is the lock point's place in the chord (section 5), and holds it for
PRESET_SETTLE_ACQ cycles while icp is worked out. PRESET_SETTLE,
KVCO_SETTLE and PRESET_SETTLE_ACQ are 60, 48 and 48 cycles, against the
filter bench's 281 ns from any code to any code and 390 ns from a rail at
slow and 105 C.

4.2 Kept Kvco counts
--------------------

The two counts of a band are kept, with a valid bit, once their difference
is positive, and they are cleared by reset only. A band with kept counts is
never counted again, and loop_gain goes straight from the counts to the
place, icp and the lock-point preset.

4.3 Channel write and restarts
------------------------------

A channel write (apply) from IDLE starts at START. Once the regulators are
on, a write never returns to START. The write goes straight to KVCO, which
then only presets vtune to the new lock point and sets icp, when the band in
use has kept counts and the new channel's count N x 64 lies between them
(both ends included). Any other write goes to band search, and the count
follows only when the chosen band has no kept counts. A write during START
is taken by the search that follows. Each such restart spends one cycle in
which the counter, the search and loop_gain are cleared.

A loss of lock (section 4.4) in LOCKED or in CALIBRATE on a channel in
lock, a window flag from ACQUIRE on, a count error in CALIBRATE on a
channel in lock, or a time-out in ACQUIRE or SETTLE goes back to band
search with the regulators left on. cal_fail is asserted when the gain or
the bow reaches an end of its range while the LMS adapts, or the trim
reaches an end while it adapts, and it is cleared in IDLE and START and
at every restart back to band search. The trim keeps its code through a restart, so a
sampler offset beyond its reach drives it to an end over one or more
attempts.

4.4 Lock and loss of lock
-------------------------

Lock is judged at the end of each trim block (TRIM_BLOCK cycles), from the
block that ends and the LOCK_HOLD_BLOCKS - 1 blocks before it. in_lock is
asserted when, over those blocks, the trim code stayed within
LOCK_TRIM_SPREAD codes, no run of LOCK_RUN equal sampler signs occurred and
neither window flag was seen. It holds until the next block's end. The
detector's blocks start with the trim's, so each block sees one trim code.

A converged trim limit-cycles between two codes. Where the balance point
lies between codes, each code sits up to half a step off, so the sign holds
for a whole block at either code. The spread is then one code and the runs
one block, which the rule accepts at any noise, while the former rule of
sign changes in a window needed noise larger than the half step. A trim
that still follows a phase tail walks one step a block and spreads over
more than one code, and a tail too large for the trim holds one sign beyond
LOCK_RUN.

Lock is lost when the far flag, retimed as the sampler's sign is, holds for
LOSS_CYCLES cycles in a row in LOCKED or in CALIBRATE on a channel in lock,
or when either window flag is seen. Runs of one sign feed the trim and the LMS only. A trim block
in which the far flag was seen does not step the trim, because such an
error is a phase transient and not the sampler's offset. The far arbiter
sits on one side (div early), so the trim still follows tails on the other.

The constants are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Constant
     - Value
     - Use
   * - TRIM_BLOCK
     - 64
     - cycles of a trim block and of a lock block
   * - LOCK_HOLD_BLOCKS
     - 4
     - blocks judged together (2.05 us)
   * - LOCK_TRIM_SPREAD
     - 1
     - trim codes allowed over those blocks
   * - LOCK_RUN
     - 128
     - equal signs that bar lock
   * - LOSS_CYCLES
     - 64
     - cycles of the far flag that end lock

4.5 Near-integer channels
-------------------------

A channel whose fraction lies within CAL_NEAR (32768, 1/32) of an integer
leaves the residue moving too slowly for the LMS, and its tone falls inside
the loop's band. Such a channel acquires and calibrates with the modulator
CAL_OFFSET (1/32) further towards the middle, where the tone lies at
3.9 MHz, and the lock-point preset and icp are worked out for that fraction.
CALIBRATE starts with the LMS and the trim, ACQUIRE_SETTLE cycles into
acquisition, and lasts CAL_START_CYCLES (1536) cycles whether or not the
loop has locked. The modulator then returns to the channel's own fraction,
the LMS is held, and the gain is rescaled once by CAL_OFFSET / 2^20 over
N 28.7 (0.107 %), because it counts DTC codes per oscillator period. SETTLE
clears the lock detector and restarts the time-out, and locked is asserted
once in_lock and two good counts are seen. The far flag is ignored in
SETTLE, since the return's 3.9 MHz step takes the phase error to about
290 ps in the closed-loop bench. In LOCKED the LMS stays held on such a
channel and adapts in the background on every other.

CAL_START_CYCLES must cover the phase tail of acquisition, in which the
decisions carry little of the gain error, the geared slew (section 4.6) and
the last half percent at the base step. From the fast corner's gain, 55 %
above GAIN_RESET, the slew took about 640 cycles in the closed-loop bench.
With 1024 cycles the gain was left 0.47 %, 0.25 % and 0.15 % low with plant
seeds 1 to 3, and with 1536 within 0.10 % (near_gain_fast at tt on e08dd1d
with each value). A gain held to 0.3 % meets the residual-gain part of the
spur budget. The return's phase tail decays with R1 C1, and lock is seen
again 1282 to 1538 cycles after it in the closed-loop bench (section 7).

The constants are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Constant
     - Value
     - Use
   * - CAL_NEAR
     - 32768
     - fractions (of 2^20) within this of an integer are near-integer
   * - CAL_OFFSET
     - 32768
     - start-up fraction's distance from the channel's, towards 0.5
   * - CAL_START_CYCLES
     - 1536
     - cycles of calibration on the start-up fraction from the LMS's start
       (12.3 us)

4.6 DTC gain and bow
--------------------

The LMS adapts from the trim's start, ACQUIRE_SETTLE cycles into
acquisition, through CALIBRATE and, off the near-integer channels, in
LOCKED. Each cycle moves the gain by LMS_GAIN_STEP and the bow by
LMS_BOW_STEP, each times its own step factor, against the judged residue's
regressor and the sampler's sign, and clamps them at their ends. The move's
sign (+1 or -1) is added to that coefficient's net. After every
LMS_GEAR_BLOCK adapting cycles a coefficient whose net reached
LMS_GEAR_AGREE either way doubles its factor, up to LMS_GEAR_TOP, and any
other halves it, down to 1, and the nets clear. The factor is 1 at reset,
at a start-value load and whenever the LMS starts adapting, and an LMS hold
freezes the coefficients, the nets and the block count. A gain 55 % from
its start is reached in 460 cycles if every block agrees, and the factor
falls back to 1 within four blocks once the moves mix.

The bow is held, with its factor at 1, through the first block of
adaption and through every block that follows a block in which the gain's
net reached LMS_GEAR_AGREE. GAIN_RESET is the gain of the tt DTC, and the
slow DTC needs about 17900 (42 % less) and the fast one about 47000 (53 %
more). While the gain slews that far the sampler's signs follow the gain's
error. On a channel whose residue takes few values they are then
correlated with the bow's regressor as well, and at a fraction of 1/2 the
two regressors coincide. A bow that adapted through the slew reached an end
and raised cal_fail on calibrations that then converged. With the hold the
model raises cal_fail on none of its eight channels, and the largest bow
is 80, 74 and 77 of 511 at tt, slow and fast (row cal_fail, signoff sim of
the model bench at each corner on 5986aea, schematic blocks).

The constants are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Constant
     - Value
     - Use
   * - LMS_GAIN_STEP
     - 4
     - gain's base step, of 2^-7 code per oscillator period
   * - LMS_BOW_STEP
     - 1
     - bow's base step, of 2^-4 code
   * - LMS_GEAR_BLOCK
     - 64
     - adapting cycles between changes of the factors
   * - LMS_GEAR_AGREE
     - 24
     - net moves in a block that double the factor
   * - LMS_GEAR_TOP
     - 16
     - largest factor

4.7 Release
-----------

pump_enable is low from IDLE to the end of KVCO, so that the pump cannot move
vtune during the presets, the counts and the icp division. The modulator's
reset is released on the first rising edge in ACQUIRE and passes its own
two-stage synchroniser on the falling edge. pump_enable is the last stage
of that synchroniser, so it rises one falling edge before the modulator's
first step, which writes S of that step and the code of residue 0. Until
then the residue is held at 0 and S at 0. The PFD's two release flip-flops
take pump_enable on ref_d, and the second of those edges releases the
counters and the PFD and gives no pump pulse. That edge comes half a period
after the first step, so its S and code are in place and the sample never
races the DTC's delay. The first divider edge then falls within about one
oscillator period of the next ref_d edge, whose code belongs to the
modulator's second step. The logic and the closed-loop bench's plant follow
this release. pump_enable falls at once, through the synchroniser's asynchronous
clear, when the modulator's reset is asserted. It rises 2.5 cycles after
ACQUIRE is entered.

In the circuit, pump_enable low pulls the PFD's reset node low and opens its
pull-up, so both flip-flops stay reset. The cp bench checks this with div
1 ns after ref: 0.0004 fC a cycle held off against 50.3 fC with the enable
high (row pump_enable, schematic at tt, signoff sim cp). The series pull-up
lengthens the reset pulse from 534.0 to 537.3 ps and moves the second
pump's net charge from -3.017 to -3.004 fC.

4.8 Lock-time budget
--------------------

The budget below is worked out from the package's constants. The state
lengths were read from the sequencer testbench with KVCO_SETTLE and
PRESET_SETTLE_ACQ at 40 cycles and are worked out by hand for 48. Acquisition is given at its shortest,
ACQUIRE_SETTLE and two passing count windows, which the loop reaches only
when the phase error has settled by then.

.. list-table::
   :header-rows: 1
   :widths: 30 34 18 18

   * - Step
     - Made of
     - Cycles
     - Time
   * - Register write and enable
     - apply, IDLE to START
     - 3
     - 0.02 us
   * - Regulator start
     - REGULATOR_START
     - 125
     - 1.00 us
   * - Band search
     - 3 x (BAND_SETTLE + 64) and 2 x (BAND_SETTLE + 128), each with 9 to
       10 cycles of counter read and step
     - 575
     - 4.60 us
   * - Kvco count
     - 2 x (KVCO_SETTLE + KVCO_WINDOW + 9)
     - 626
     - 5.01 us
   * - Place, icp and lock-point preset
     - 8 cycles of place, then PRESET_SETTLE_ACQ over the 37-cycle division
     - 56
     - 0.45 us
   * - Acquisition
     - ACQUIRE_SETTLE + 2 x (128 + 8) and the release's 2.5 cycles, which
       covers the four lock blocks
     - 402
     - 3.22 us
   * - Calibration
     - CALIBRATE_CYCLES
     - 256
     - 2.05 us
   * - From reset
     -
     - 2043
     - 16.34 us
   * - Channel write within the kept chord
     - apply and 1 cycle of clear, place, icp and preset (52), acquisition,
       calibration
     - 718
     - 5.74 us
   * - Channel write to a band never counted
     - apply and clear, up to 44 cycles of preset wait, search, count,
       place, icp and preset, acquisition, calibration
     - 1962
     - 15.70 us
   * - Near-integer channel, added
     - ACQUIRE_SETTLE and CAL_START_CYCLES, then SETTLE at its shortest
       (a cycle of clear, four blocks and the step to LOCKED), in place of
       acquisition and calibration
     - 1264
     - 10.11 us

From reset the Kvco count is the largest step after the search, and the
budget leaves 3.8 us for the phase to settle in acquisition beyond its
shortest length. The settling depends on how far C1's preset lies from its
final voltage. The 16 codes are 23 mV apart, and by hand calculation each mV
of C1 error leaves about 7 ps of phase error at 46 uA (96 fC spread over the
288 cycles of R1 C1), which decays with R1 C1 (2.3 us). The trim follows
the tail at one step a block, so lock is seen once the tail drifts by less
than about a trim step in four blocks. A near-integer channel adds the
longer calibration and the tail of the return's frequency step, which the
budget cannot hold within 20 us.

The model runs the same sequence on the blocks measured at each corner
(signoff sim of the model bench on 37944ea). It releases the loop at
10.8 us and reaches 1 ppm, over a 2 us mean, at 13.2 to 24.7 us at tt, but
one channel at tt and three at slow do not within 40 us, so lock_time_us is
printed as 40 us, the run's length. The DTC gain starts at GAIN_RESET (30720)
while the corner needs about 18000 at slow and 47000 at fast, and the LMS's
walk after lock moves the mean DTC delay for tens of microseconds. With the
gain started from the measured step the worst channel takes 20.1, 22.3 and
18.4 us at tt, slow and fast, and with a 500-cycle gear of R1 / 2.5 and the
pump's high range as well 22.2, 16.3 and 14.0 us. Neither the gain's start
nor the gear is built yet. The cycle counts above are the sequencer
testbench's, with the package's constants.

5. Pump current
===============

The pump current is set in each lock attempt from the two Kvco counts, so
that Icp x Kvco / N holds the bandwidth at the lock point. The oscillator's
Kvco is not constant over a band, so the slope of the chord between the
preset levels is corrected by the local Kvco at the place where the loop will
lock.

The place x of the lock point in the chord is found from the counts alone.
With count_low and count_high taken at preset codes 0 and 15, and the
channel's count N x KVCO_WINDOW / COUNT_PRESCALER (N x 64)::

    x = (count_low - N x 64) / (count_low - count_high)

clamped to 0..1, so x is 0 at the low level and 1 at the high level. The
counts wrap with the 10-bit counter, so the difference is taken modulo the
counter and read as signed. x is spread in frequency, not in vtune.

The package holds the local Kvco over the chord's slope at x = 0, 1/8, .. 1
(KVCO_SHAPE_0 to KVCO_SHAPE_8, 8 fraction bits), and the value at x is
interpolated between the two nearest points. The target current is then::

    Icp = ICP_LOOP_PRODUCT x N / (kvco_count x shape(x))

in units of ICP_UNIT_UA / ICP_RANGE_LOW (0.053 uA), and
the code nearest to it in current over all 64 codes is taken. The nearest
code of each range is found from the midpoints between its neighbouring
codes, and the nearer of the two is kept, so the law holds even where the
ranges overlap or leave a gap. The ranges meet without a gap (44.7 uA at
code 31, 46.4 uA at code 32), the range is 6.0:1 and every step is at most
4.6 %. The constants are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Constant
     - Value
     - Use
   * - ICP_LOOP_PRODUCT_X16
     - 10592
     - 33.1 uA x N / kvco_count with a flat shape, 4 fraction bits
   * - KVCO_PLACE_BITS
     - 7
     - x in steps of 1/128
   * - KVCO_SHAPE_FRACTION
     - 8
     - shape of 1.0 is 256
   * - KVCO_SHAPE_0 to 8
     - 136 to 335
     - generated, see below

The division is exact integer arithmetic in loop_gain. x is found by a
restoring division of 7 cycles, the divisor kvco_count x shape(x) is formed in
one cycle, and the target is found by a restoring division of 37 cycles. The
division runs while vtune is preset to the lock point, at the code nearest
15 x x, so it adds nothing to the KVCO state. A zero difference, or one that
wraps past half the counter, keeps the reset code (32, 46.4 uA) and presets vtune to code 8, and such counts are not kept. The model's icp_code (model/logic.py) follows the same
law bit for bit, and a test compares the two over 315 pairs of counts and
channels with the package's table and with a steep test table.

The shape table is generated by tools/kvco_shape.py from the tuning.csv files
of vco bench runs, one for each corner and temperature end, and is written
between the kvco_shape marker comments in rtl/synth_pkg.sv. Each band used is
fitted with a polynomial in vtune (degree 3 to 5, the lowest that follows its
points within 2 % of the chord), its local slope is taken at the nine places
and divided by its chord's slope, and the bands' shapes are averaged for each
run. One table is written only when the middle of the runs' shapes lies within
the tool's error bound of every run's shape (5 % unless ``--error`` gives
another), since the loop gain itself must hold within 10 %.

The four-slice core's shape is nearly flat at any one corner and temperature,
but it bends the other way between the temperature ends, because the slices'
edges move. Bands 0 and 15 carry a point every 50 mV, so they are used, while
the other bands hold only the window ends and the thresholds, outside the
chord. The table below gives the local Kvco over the chord's slope, as the
mean of bands 0 and 15, from vco bench runs on the schematic (``signoff sim``
of e603ee7 at tt, slow and fast, each at its temperature ends).

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Run
     - Least and most over x
     - Off the written table, at most
   * - tt, 27 C
     - 0.973 and 1.052
     - 4.2 %
   * - tt, -40 and 105 C
     - 0.928 and 1.026, 0.947 and 1.116
     - 9.0 %, 9.5 %
   * - slow, -40 and 105 C
     - 0.861 and 1.047, 0.938 and 1.176
     - 15.6 %, 15.4 %
   * - fast, -40 and 105 C
     - 0.929 and 1.024, 0.963 and 1.105
     - 8.6 %, 8.8 %

No static table meets the 5 % that the tool asks by default, and a table for
each temperature end would still miss by 6.7 to 8.1 %. The package holds the
middle of the seven runs (0.988 to 1.020 over x), written with the tool's
error bound raised to 16 % and its largest miss stated in the generated
block, because it is far closer to the core than the single varactor's table
(0.53 to 1.31) that it replaced::

    python3 tools/kvco_shape.py --run "vco bench on e603ee7, schematic" \
        --bands 0,15 --error 0.16 tt=<tt>/tuning.csv tt_cold=... slow_hot=...

The loop gain then varies by up to 15.6 % with the shape alone at slow and
-40 C. Holding it within 5 % takes a measure of the local Kvco at the lock
point, for example the two Kvco counts taken a few tens of mV either side of
the preset that lands nearest the channel, or the background loop-gain
calibration that correlates the sampler's sign with a known small
perturbation.

In band 7 at tt the model's linearised loop response (model/response.py,
with the nominal blocks of the closed-loop bench and band 7 of that vco run)
gives the bandwidths below over lock points across the window. They were
worked out with the former five-bit pump (1.25 uA x (21 + icp[3:0]), x 32/18
with icp[4]) and have not been repeated with the six-bit pump.

.. list-table::
   :header-rows: 1
   :widths: 30 22 24 24

   * - Lock point
     - Local Kvco
     - Chord alone
     - With the shape
   * - 0.35 V
     - 50 MHz/V
     - icp 9, 0.36 MHz
     - icp 26, 0.69 MHz
   * - 0.38 to 0.77 V
     - 66 to 191 MHz/V
     - 0.49 to 1.44 MHz
     - 0.95 to 1.13 MHz
   * - 0.80 V
     - 194 MHz/V
     - icp 8, 1.46 MHz
     - icp 1, 1.13 MHz

Lock points below preset code 0 (0.40 V) take the shape at x = 0, where the
local Kvco is still falling steeply, so the bandwidth there falls below
0.7 MHz near 0.35 V. Such lock points lie below the window comparator's
0.38 V threshold, which restarts the sequence. At the top of the window the
code reaches the bottom of the pump's range (code 1, 27.5 uA), so a steeper
band would run above its target there. The two counts are each good to one
count, which moves x by up to 2/26 of the chord in band 7.

6. Verification
===============

The tests below run in Icarus through pytest, and Yosys synthesises the logic
with read_slang in a further test. The logic bench of the sign-off
configuration runs the reset test (unknown_outputs) and the closed-loop bench
below (failures and cases).

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Testbench
     - Checks
   * - synth_reset_tb
     - every output bit known while reset is held, after its release and
       through a second reset
   * - synth_logic_tb
     - five starts from reset with state order and lengths, band, icp at five
       pairs of N and Kvco, two Kvco counts each; pump_enable against the
       state, S and residue at 0 on its first falling edge, S and code of
       the modulator's first step on its second; the modulator's fraction
       every cycle, CAL_OFFSET towards the middle through CALIBRATE on the
       near-integer start (N 28.02), CALIBRATE from ACQUIRE_SETTLE cycles
       into acquisition for CAL_START_CYCLES, then SETTLE; the LMS adapting
       every cycle exactly in its states;
       channel writes inside the kept chord, to a new band and back to a
       kept band (state after the apply, no START, counts made, band); a
       sign run kept in lock, the far flag for LOSS_CYCLES - 2 cycles kept
       and for LOSS_CYCLES back to band search, window flag, time-out and
       count errors back to band search; cal_fail from a sampler offset,
       register reads; with +cal_offset set to the other side or to half,
       the fraction check must fail
   * - band_search_tb
     - nearest band in 55 searches, band ends, either count reading at band
       edges, clear during a search
   * - loop_gain_tb
     - icp code against the pump's current law and the package's shape at
       117 pairs of N and Kvco count and 33 lock points across the chord and
       past both ends, preset codes 0 and 15 at the two counts, the
       lock-point preset within rounding of 15 x x and held at least
       PRESET_SETTLE_ACQ cycles, the reset code and code 8 on a zero or
       reversed difference, a second start on a kept band with no count,
       and the chord test of a write at both ends, beyond both ends, on a
       band never counted and after a clear; run with the package and with a
       flat shape, where nine known codes are also checked (both ends of the
       64 codes, each side of the range bit, inside each range)
   * - loop_gain_sweep_tb
     - icp codes of 315 pairs of counts and channels from a list, compared
       by pytest with the model's icp_code, with the package's shape and
       with a steep test table
   * - lock_detect_tb
     - lock exactly at the end of the fourth block with a steady trim and
       with a two-code limit cycle of one sign a block, one block later with
       a spread of two in the first block, never with a walking trim, lock
       dropped by a step of two codes and taken again once it has left;
       runs of 127 lock and of 128 do not; railed at once and lock delayed
       by a window flag; lost at exactly LOSS_CYCLES (64) of far and not at
       63, a sign run never lost; disable clears; with +far=open (the far
       flag undriven) the bench must fail
   * - dtc_lms_tb
     - gain and bow to within 0.25 codes, coefficient ends, hold, the
       rescale up and down within one unit of 1 +/- CAL_OFFSET / 2^20 / 28.7
       and none under hold, and no convergence with decisions paired one
       edge off; at a fraction of 1/2, from the slow and the fast gain
       (139.5 and 372 codes), no coefficient end and the delay at half a
       residue within 0.25 codes
   * - dtc_lms_gear_tb
     - step gear with the residue held, known answers: six agreeing blocks
       move the gain 256, 512, 1024, 2048, 4096 and 4096 units (top at 16)
       with the bow held, mixed blocks halve the factor to 1 with no net
       move, nets of +/-24 double and of +/-22 halve and hold the bow in
       the next block or free it, a hold mid-block freezes coefficients and
       block count, a stop of adaption and a load restart the gear, a
       geared gain stops at GAIN_MAX; with the gain's moves cancelling, the
       bow held for the first block, then down 64, 128 and 256 and into
       BOW_MIN; with +top=8, +agree=26, +agree=22 or +slewing_bow the bench
       must fail (run from tests/test_rtl.py)
   * - dsm_tb
     - S, residue and code against a reference every step, shaped rounding
       error, bow

7. Closed-loop bench
====================

The closed-loop bench (rtl/tb/cocotb) runs synth_logic in Icarus under
cocotb, with the phase-domain model as its plant. Every rising edge of
clk_ref advances the model by one reference cycle with the logic's band,
icp, trim, preset and its code, window, S and DTC code, and the model answers
with the sampler decision, the far flag, the window comparator's flags and
the frequency counter's reading. The plant runs the pump only while
pump_enable is high, and a preset holds C1's node at its code's level
through its Thevenin resistance. The second reference edge that sees
pump_enable high releases the divider with no pump pulse, and the divider's
next edge then comes one modulus of the oscillator after that edge plus a
random fraction of one oscillator period (seeded). The counter counts
PROGRAM_COUNT prescaler cycles a divider cycle while the window is open. The
far arbiter flags an error more than 35 ps early of the PFD's balance
point. A case can replace the reference jitter and add the oscillator's own
jitter as a seeded random walk of the divider's phase, which the loop
high-passes.

The blocks are nominal values at tt, held in rtl/tb/cocotb/blocks_tt.toml
(not a run of the model bench): the loop filter of circuits/filter.sp with a
preset resistance of 0.41 k (the filter bench's 356 to 407 ohm seen from
C1 at tt), 16 preset levels evenly spaced from 0.3996 to 0.75 V, a matched
pump with the package's law over 64 codes, a DTC of 1.19 ps
steps and 0.39 ps bow, a trim step of 2.74 ps, 0.45 ps rms reference jitter,
and 16 bands 36.5 MHz apart from 3.925 GHz. The bands share one local Kvco
that rises evenly from 105 to 140 MHz/V over 0.35 to 0.80 V. This shape is
not a measured curve. It matches the four-slice core's figures at tt (vco
bench on e603ee7, schematic: 96 to 150 MHz/V between the window ends over
the bands, local ratio 1.170 to 1.344), and it replaced the single
varactor's 57 to 221 MHz/V. The cases and their criteria are listed below.
A case fails when any of its checks fails, and it stays in the bench.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Case
     - Criteria
   * - range_low, range_high
     - N 28.0 and N 29.4: locked within 6000 cycles of enable, the
       oscillator within 10 ppm of the channel over the 256 cycles after
       locked, the lock point inside the window comparator, locked held and
       cal_fail low for 768 cycles
   * - window_low, window_high
     - channels that band 9 reaches at 0.46 and 0.66 V: as above, with the
       lock point below 0.50 V or above 0.63 V
   * - band_edge
     - channel midway between bands 8 and 9 at preset code 8, searched from
       two counter phases (plant seeds 1 and 6): each search picks band 8
       or 9, the two pick different bands, and the lock checks as above
   * - channel_step
     - N 28.5 as above, then, while locked holds, a write of +20 MHz:
       locked falls within 4 cycles of the apply, then the lock checks at
       the new channel
   * - adjacent_band
     - the channel of band 8 at preset code 8 as above, then, while locked
       holds, a write of the channel of band 9 at code 8: locked falls
       within 4 cycles of the apply, then the lock checks with locked
       within 2500 cycles (20 us) of the write, and band 9 chosen
   * - frequency_kick
     - N 28.5 as above, then, while locked holds, every band moved by
       +30 MHz: locked falls within 2000 cycles, then the lock checks again
   * - sampler_offset
     - sampler decision 100 ps off the PFD's balance point, beyond the
       trim's reach of 31 steps: cal_fail within 16000 cycles of enable,
       trim at an end, cal_fail in STATUS
   * - sampler_trimmed
     - sampler decision 40 ps off, within reach: the lock checks at N 28.5,
       then the trim within 2 codes of 32 + 40 / 2.74
   * - gain_range
     - DTC at half its step, so the gain needed lies above GAIN_MAX: locked
       within 6000 cycles, then cal_fail within 16000 cycles, GAIN_NOW at
       GAIN_MAX, cal_fail in STATUS
   * - far_kick
     - N 28.5 as above, then every band moved by +8 MHz, which the window
       comparator does not see: locked falls within 2000 cycles with no
       window flag on the way, then the lock checks again
   * - half_step_quiet, half_step_noisy
     - sampler decision half a trim step (1.37 ps) off the balance point at
       N 28.0, with 0.2 and 0.45 ps of reference jitter: the lock checks
   * - near_gain_high, near_gain_low
     - N 28.0004 with the DTC's step 10 % longer or shorter than the
       table's, so the gain needed lies 10 % below or 11 % above
       GAIN_RESET: the lock checks, CALIBRATE for CAL_START_CYCLES then
       SETTLE then LOCKED, GAIN_NOW within 0.3 % of the least-squares slope
       of the DTC over the codes in use (the spur budget's residual gain),
       and the gain unchanged over 512 cycles of lock
   * - near_gain_fast
     - as near_gain_high with the DTC's step 1 / 1.55 of the table's, so
       the gain needed lies 55 % above GAIN_RESET, as at the fast corner
   * - ordinary_gain_fast
     - N 28.37 with the same DTC: the lock checks, then GAIN_NOW within
       0.3 % of the slope at the case's end, 768 cycles after locked
   * - noise_in_lock
     - N 28.5 with 0.15 ps a cycle of oscillator random walk: the lock
       checks, then 4000 cycles in lock with no restart and an oscillator
       share of the error (a 16-cycle mean, which takes the reference
       jitter down by 4) of at least 0.5 ps rms

The bench's run (``signoff sim signoff/pll.toml logic --corner tt`` at
5986aea, with the nominal blocks of the table) printed 2 failures over 19
cases with no output bit unknown. The times to locked are listed below,
counted from the register write that applies the channel.

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 36

   * - Case and lock
     - Cycles
     - Time
     - Band, icp, lock point
   * - range_low (near-integer), from reset
     - 4589
     - 36.71 us
     - 11, 22, 0.558 V
   * - range_high, from reset
     - 2476
     - 19.81 us
     - 6, 27, 0.619 V
   * - window_low, from reset
     - 2796
     - 22.37 us
     - 9, 27, 0.460 V
   * - window_high, from reset
     - 2476
     - 19.81 us
     - 9, 23, 0.660 V
   * - band_edge, seeds 1 and 6, from reset
     - 1839, 1967
     - 14.71, 15.74 us
     - 9, 26, 0.431 V
   * - channel_step, from reset
     - 2668
     - 21.34 us
     - 9, 23, 0.642 V
   * - channel_step, +20 MHz write in the chord
     - 1277
     - 10.22 us
     - 9, 23, 0.477 V
   * - adjacent_band, from reset
     - 2860
     - 22.88 us
     - 8, 26, 0.587 V
   * - adjacent_band, write to band 9
     - none within 2500
     -
     - 9, 28
   * - frequency_kick, after the kick
     - 2394
     - 19.15 us
     - 10, 25, 0.591 V
   * - far_kick, after the kick
     - 2664
     - 21.31 us
     - 9, 23, 0.704 V
   * - sampler_trimmed, from reset
     - 3244
     - 25.95 us
     - 9, 23, 0.642 V
   * - half_step_quiet, from reset
     - 4333
     - 34.66 us
     - 11, 22, 0.558 V
   * - half_step_noisy, from reset
     - 4397
     - 35.18 us
     - 11, 22, 0.558 V
   * - near_gain_high, from reset
     - 4269
     - 34.15 us
     - 11, 22, 0.557 V
   * - near_gain_low, from reset
     - 4269
     - 34.15 us
     - 11, 22, 0.557 V
   * - near_gain_fast, from reset
     - 4589
     - 36.71 us
     - 11, 22, 0.557 V
   * - ordinary_gain_fast, from reset
     - 2046
     - 16.37 us
     - 10, 24, 0.475 V
   * - noise_in_lock, from reset
     - 2796
     - 22.37 us
     - 9, 23, 0.642 V

On channels that are not near an integer, acquisition took 403 to 1729
cycles, and every lock but the write to band 9 was taken in its first
attempt. The near-integer channels (N 28.0 and 28.0004) spent 128 cycles in
ACQUIRE, 1536 in calibration and 1218 to 1538 in SETTLE while the return's
phase tail decayed, and locked came 3.6 to 9.7 us earlier than in the
run before the change (7a5be46), which calibrated from lock. With
the balance half a trim step off, the trim limit-cycled between codes and
lock was taken with 0.2 ps of reference jitter as with 0.45 ps. The gains
found are listed below with plant seed 1 (the bench's) and seeds 2 and 3
(the same cases run by hand on 5986aea), as errors against the DTC's
least-squares slope.

.. list-table::
   :header-rows: 1
   :widths: 30 22 16 16 16

   * - Case
     - Start
     - Seed 1
     - Seed 2
     - Seed 3
   * - near_gain_high
     - +10.0 %
     - -0.071 %
     - +0.101 %
     - +0.072 %
   * - near_gain_low
     - -10.0 %
     - -0.206 %
     - -0.182 %
     - +0.075 %
   * - near_gain_fast
     - -35.5 %
     - -0.015 %
     - -0.115 %
     - +0.069 %
   * - ordinary_gain_fast
     - -34.7 %
     - +0.074 %
     - +0.176 %
     - -0.028 %

In noise_in_lock the oscillator's share of the error was 0.69 ps rms with
peaks of 2.79 ps, and locked held. The 30 MHz kick was seen on the window
comparator's high flag 38 cycles after it, and the 8 MHz kick on the far
flag 71 cycles after it. The 100 ps offset drove the trim to 63 and raised
cal_fail 3755 cycles after enable, the 40 ps offset was trimmed to code 46,
and in gain_range the gain reached GAIN_MAX 166 cycles after locked.

The misses are listed below with their causes as far as the runs show them.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Case
     - Miss
   * - band_edge
     - both seeds pick band 9. With the new tank the channel's count lies
       4.67 counts from each band, and the target's cut to a sixteenth of a
       count (918.4375 against 918.464) tips the comparison towards band 9
       for most counter phases, so band 8 needs both counts to round down.
       An earlier run of the case with seeds 1 to 10 gave band 9 for all of
       them.
   * - adjacent_band
     - the write to band 9 is not locked within 2500 cycles. The first
       lock now comes one trim block earlier, so the write meets the
       counter at another phase. The Kvco counts then give icp 28 and a
       preset 13 mV below the lock point (icp 25 and 9 mV above it before),
       and the release's +110 ps overshoots to -175 ps. The trim follows
       that tail from code 32 to 37 and back, and lock is still not taken
       1195 cycles into acquisition. The case is marginal with any of the
       recent logic. Run by hand on 5986aea, the write locked after 2266
       cycles with plant seed 2, while with seed 3 acquisition lasted 961
       cycles against 705 before the bow's hold (fec96ef), so locked came
       after the 2500 cycles. The logic before the lock rule from the trim
       code (7777ab8) missed with seed 2 and locked after 2266 with seed 3.

Lock from reset in this bench lies above the 20 us of the specification in
most cases, by up to 6 us on channels that are not near an integer and by
about 17 us on near-integer ones. That row (lock_time) is judged on the
model, and counts to 1 ppm rather than to locked.
