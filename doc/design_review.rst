==============================
assay-tank design review table
==============================

1. Scope
========

The plan of the synthesizer was reviewed before design work by readers who had
no part in it, working from the requirements and the plan alone. A second
reading of the plan and the specification added the cases of section 3. Each
entry below gives the failing case, its severity, the fix taken into the plan
and the test or run that covers it. Where the covering part is not built yet,
the entry names the part that will bring the test, and the item stands in
signoff/pending.
Sections 4 and 5 hold the findings of later reviews, of the first landing
and of the logic, the model and the corners.

2. Findings of the first review
===============================

The table lists the findings in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A fixed third-order filter peaks 2.3 to 3.4 dB over corners, because C3
       loads C2, and a 2:1 spread of Icp x Kvco / N cannot fit the 0.7 to
       1.3 MHz window.
     - high
     - Kvco is measured per band at start-up and icp[4:0] holds the loop gain
       within 10 % in steps of 5 % or less. The filter is sized with C3's
       loading for 60 deg nominal margin and under 1.5 dB over corners.
     - The model bench's rows bandwidth and peaking, at lock points across the
       window at N 28.0 and 29.4, at every corner. On the four-slice core
       (``signoff sim`` of the model bench at each corner on f014fcf, model
       fed by the schematic) the bandwidth is 1.014 to 1.132 MHz at tt, 1.147
       to 1.353 MHz at slow and 0.839 to 0.947 MHz at fast, and the peaking at
       most 1.45 dB (slow). The bandwidth is still missed at slow and stands
       in signoff/pending. The pump's code
       steps are measured by the cp bench. A logic-bench case for the icp
       setting is pending.
   * - 2
     - One count of a 128-cycle window is about 28 MHz at the oscillator, so
       band search can pick a band that cannot reach the channel, and a railed
       loop slips too slowly to be seen.
     - high
     - A 10-bit TSPC ripple counter on the prescaler output, a fifth search
       step that picks the nearer band, loss of lock from 64 equal sampler
       signs or a window flag, and an acquisition time-out.
     - The band search testbench picks the nearest band in 55 searches, with
       either count reading at band edges (one count off either way). The
       lock detector and sequencer testbenches cover the 64-sign run, the
       window flags, the time-out and count errors. The fcounter bench
       counts on transistors within one count at every corner (row
       fcounter_count), and the vtwin bench holds the thresholds (row
       vtwin_thresholds). The logic-bench cases around the model and the
       model's lock time are pending.
   * - 3
     - A kit flip-flop as sampler decides 56 to 93 ps away from the PFD's
       balance point, which the 5-bit pump trim cannot centre, so the LMS gets
       no drive.
     - high
     - A symmetric NAND arbiter on matched paths with a metastability filter
       and a capture flip-flop.
     - The sampler bench sweeps the skew in 1 ps steps and prints the
       sampler's offset and its gap to the PFD's balance point over 10
       mismatch samples (row sampler_gap, missed). The sequencer testbench
       drives the trim to its end from a constant sampler offset and sees
       cal_fail rise. The case around the model is pending.
   * - 4
     - An inverter chain into 150 fF on the bare 1.2 V rail moves 100 to
       190 ps/V, so 20 mV at 10 MHz alone breaks the supply-jitter row. The
       varactor sees vtune - vcore, so core-rail ripple pushes Kvco plus the
       core's own pushing.
     - high
     - The output buffer runs on a 1.0 V regulator with at least 20 dB of
       rejection at 10 MHz, and the core regulator needs at least 32 dB.
     - Pending with the regulators: the supply bench at every corner. The
       gate bias is now one diode drop above the core rail, from a mirror
       whose reference is vcore across 8 k, through a 1.2 us filter of
       294 pF NMOS gate; vdd reaches vbias at -70.7 to -81.1 dB at 10 MHz
       (``signoff sim`` of the vcobias testbench at each corner on 2105076,
       gate bias datasheet, section 2). The
       outbuf bench prints the buffer's delay per volt of its rail now.
   * - 5
     - With its gates at vcore the core pair does not start at ss, -40 C and
       0.39 V.
     - high
     - Gates AC-coupled and biased near 0.46 V.
     - The vco_start bench, start-up from a 1 mV imbalance at -40 and 105 C at
       every corner (row vco_startup).
   * - 6
     - The spur budget gave the whole -40 dBc to the DTC's bow, and a
       near-integer tone on the peaking adds 2.5 dB.
     - medium
     - Bow at most 1.2 ps after a quadratic LMS term, residual gain at most
       0.3 %, peaking under 1.5 dB, tones added coherently in the model.
     - The dtc bench prints the bow after the quadratic term. The model
       bench's spur row adds every tone coherently over channels that include
       near-integer ones, after the LMS (met at tt with -49.7 dBc, missed at
       slow). The planted fault dtc_msb_group, a missing quarter of the DTC's
       top bit, moved that row to -11.7 dBc at tt in a run of the patched
       copy; it is kept out of the sign-off configuration until the row
       passes at every corner (signoff/pending, faults).
   * - 7
     - An NMOS preset switch is off at ss, -40 C and 1.14 V, so vtune cannot be
       pulled back from a rail during a relock.
     - medium
     - A transmission gate with its settling time in the sequence.
     - The filter bench presets from 0 V and from vdd to within 5 mV of vmid.
   * - 8
     - The swallow count and the DTC code of one modulator step act on cycles
       one apart, which leaves (frac - carry) x Tvco at the detector.
     - high
     - The DTC code is applied one reference cycle after its swallow count, and
       the sampler output is retimed on the falling edge of clk_ref first.
     - The loop bench's ten transistor cycles at N 28.5, where the detector's
       error must stay within 3 DTC steps of the static phase offset in every
       cycle, and the modulator testbench's pairing check. The planted fault
       dtc_slip (the code one cycle early) fails the modulator testbench in
       CI and the N 28.5 check in the recorded run of make fault-slip. The
       LMS testbench fails when its decisions are paired one edge off.
   * - 9
     - At 1.14 V and vtune 0.84 V the cascoded pump has no headroom, so the
       usable window shrinks below the band step.
     - medium
     - Window 0.35 to 0.80 V, varactor span at least 52 MHz over it and a
       rail-to-rail dummy follower.
     - The cp bench over the window with mismatch samples (row cp_mismatch) and
       the vco bench's overlap at the window ends (row band_overlap).

3. Cases of the second reading
==============================

The second reading worked concrete cases through the plan and the
specification without simulation. The table keeps each case that held for
the plan, with the part that answers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Band search counts the prescaler output as fvco/4, but with the
       modulator running the swallow count is 1 or 2, so at N 29.4 the
       expected count occurs near 3.86 GHz and the search picks a band about
       184 MHz too high.
     - high
     - The sequencer holds the swallow count at 0 from the start of band search
       until the Kvco measurement ends.
     - The fcounter bench counts on transistors at N 29 (S 1) with prescaler
       and counters joined (row fcounter_count). The sequencer's hold of S is
       pending with the logic.
   * - 2
     - Bands that overlap by 10 % over 0.35 to 0.80 V can leave no overlap
       between the window comparators' thresholds (0.38 and 0.77 V), so a
       channel between two bands raises a window flag in both and band search
       repeats without end.
     - high
     - The bands must overlap between the comparators' thresholds by more
       than one count of band search (3.9 MHz at 128 cycles) at every corner.
     - Row threshold_overlap on the vco bench at both temperature ends of
       every corner, with the nominal thresholds. It holds 14 to 36 MHz
       except at ss and -40 C, where 2.45 MHz is left, so the case stays open
       in signoff/pending. Row vtwin_thresholds holds the comparators' own
       thresholds within 10 mV of 0.38 and 0.77 V scaled with vdd at both
       temperature ends of every corner.
   * - 3
     - On a near-integer channel (N 28.0004) the residue's tone lies far
       inside the loop bandwidth, the phase error keeps its sign for long
       stretches after each wrap, and sign-sign LMS drives the DTC gain away
       from its right value.
     - high
     - Gain and bow are calibrated during start-up on a fixed fraction whose
       tone lies well above the bandwidth, and both are held on integer
       channels and where the channel's tone falls inside the bandwidth.
     - Logic-bench cases near_gain_high, near_gain_low and near_gain_fast
       (N 28.0004 with the DTC gain 10 % high, 10 % low and 35.5 % low) end
       within 0.11 % of the plant's gain over seeds 1 to 3, against 0.3 %
       (e4eb509). The model's spur row takes the same sequence: -52.7,
       -47.8 and -54.6 dBc at tt, slow and fast (whole sign-off run of
       3f5ebca).
   * - 4
     - In lock the sampler's signs are correlated over about 27 reference
       cycles by the loop-filtered oscillator noise, so 64 equal signs occur
       many times a second and restart band search.
     - high
     - Loss of lock is declared from a phase error far above noise and trim
       offset (a second arbiter with a delay of tens of ps) persisting for 64
       cycles. The plain sign serves calibration only.
     - The far arbiter (circuits/farbiter.sp) and project rows far_offset
       and far_offset_corners on the sampler bench: 37.9, 51.4 and 29.4 ps
       at tt, slow and fast, and 19.7 to 48.9 ps over the mismatch samples,
       one below the 20 ps floor (e7ddc50, pending). Logic-bench cases
       noise_in_lock (0.68 ps rms of oscillator error, no restart in 4000
       cycles), frequency_kick and far_kick (the far arbiter ends lock after
       71 cycles).
   * - 5
     - The filter's only preset is vmid, so both frequency counts of the Kvco
       measurement are taken at the same tuning voltage and the computed Kvco
       is near zero.
     - high
     - The filter has two further preset levels, 0.333 and 0.625 of vdd (0.40
       and 0.75 V at 1.2 V), inside the comparators' thresholds, each with its
       own control port (preset_low, preset_high) and transmission gate.
     - Row filter_preset_ends on the filter bench at both temperature ends.
       The fcounter bench counts at both levels on transistors at every
       corner (row fcounter_count). The return to vmid is pending with the
       sequencer.

4. Findings of the review of the first landing
==============================================

The first landing was read as a design review, with AC runs of the tank,
transients of band 7 and runs of the outbuf bench and the filter's leakage.
The table keeps its findings with the part that answers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - With k 0.6 and the pair biased, the common-mode resonance sits at 2.35
       to 2.55 times the carrier, so the second-harmonic trap is mistuned, and
       the drains reach only 65 % of pi x vcore for want of gate drive.
     - high
     - Coil k near 0.46 with halves near 0.64 nH, and hard switching restored
       by gate drive.
     - The vco bench's rows cm_ratio_min and cm_ratio_max (AC of the tank
       with the pair biased over the carrier, both window ends of bands 0
       and 15, every corner and both temperature ends), gate_coupling (at
       least 0.9) and drain_peak. The drains still peak near 0.86 V at tt,
       which stays open with the vco_noise bench.
   * - 11
     - Kvco falls 57 to 221 MHz/V across the window in one band (3.9:1), so
       a pump set from the chord between the preset levels leaves the
       bandwidth at 0.37 to 1.44 MHz.
     - high
     - A varactor in slices on staggered bias (local Kvco within 1.5:1), an
       icp range of at least 3:1, and icp set from the Kvco at the lock point.
     - The model bench's rows bandwidth and peaking at lock points across the
       window at N 28.0 and 29.4, every corner. icp is now set from the local
       Kvco at the lock point's place between the two Kvco counts, through a
       shape table generated from the vco bench (logic document, pump current).
       The core now holds a four-slice varactor, whose local Kvco ratio is
       1.159 to 1.450 over every corner and temperature end (project row
       kvco_ratio, ``signoff sim`` of the vco bench on e603ee7). In signoff
       sim runs of the model bench on it (f014fcf) the bandwidth is 1.014 to
       1.132 MHz at tt, 1.147 to 1.353 MHz at slow and 0.839 to 0.947 MHz at
       fast, and the peaking at most 1.45 dB (slow), so peaking is met and
       bandwidth stays pending at slow. The closed-loop logic bench
       locks a channel at each window end (cases window_low and window_high).
       The icp range is judged by the cp bench (rows cp_icp_range and
       cp_icp_step): 3.02 to 3.04:1 in steps of at most 4.77 % over the
       corners.
   * - 12
     - The gate bias is 6/15 of the bare vdd and pushes -603 MHz/V, and the
       output buffer moves 212 to 246 ps/V with too little headroom at ss for
       a PMOS regulator.
     - high
     - Gate bias from the core rail or vref through at least 1 us; a buffer
       that works at 0.95 V or below, or an NMOS follower rail.
     - Pending with the regulators: the supply bench at every corner. The
       gate bias is now one diode drop above the core rail, from a mirror
       whose reference is vcore across 8 k, through a 1.2 us filter of
       294 pF NMOS gate; vdd reaches vbias at -70.7 to -81.1 dB at 10 MHz
       (``signoff sim`` of the vcobias testbench at each corner on 2105076,
       gate bias datasheet, section 2).
   * - 13
     - The ten transistor cycles restart the oscillator from node voltages
       alone, 1807 ppm off the channel, and the detrended check at N 28.5
       hides the loop's response.
     - high
     - The restart carries the coil's currents through the operating point,
       sets the biased nodes at their steady means, clears the detector's
       flip-flops, and sets vtune by a secant on short restarts. The static
       offset is the zero of the pump's net charge on the whole deck at a
       5 ps step, and the raw error is judged against it.
     - The loop bench's ten-cycle runs (rows lock_tt and lock_start at tt;
       lock and lock_start at slow and fast are pending, since CI makes these
       runs at tt only; make lock-corners met every check at slow and missed
       twice at fast in its first recorded attempt). In the whole
       sign-off run of 282b831 at tt the oscillator started 7.1 ppm off the
       channel and the raw error at N 28.5 stayed within 3.18 ps of the
       static offset against 3.57 ps, with no miscount and no wrong sign.
       make fault-slip, whose planted one-cycle slip of the DTC code failed
       the N 28.5 check in its recorded run (7 of 10 cycles outside 3 DTC
       steps, lock_misses 39; design notes, section 2).
   * - 14
     - The sampler's gap is taken against equal up and dn pulses, not against
       zero net pump charge, and the trim acts on current, so its reach in
       time shrinks with the reset pulse.
     - high
     - A switched-capacitor trim on the arbiter's div input, and the gap
       measured against zero net charge with the real drivers.
     - Rows sampler_gap and sampler_trim_reach over the 10 mismatch samples
       at tt. The sampler bench drives ref from the DTC and div from the
       counters and finds zero net charge from the pump behind the PFD. A
       higher trim code now adds load on div, as the logic's trim loop
       expects, and the fixed copy on refn centres the trim. Over the 10
       samples (signoff sim of ae7dfe9, schematic) the gap at mid trim is
       -39.0 to +15.8 ps, 5 samples outside +/-10 ps, and every sample keeps
       48.1 ps or more of reach (row sampler_trim_reach met). The spread is
       mostly that of zero net pump charge (-60.3 to -16.4 ps). In the
       closed-loop logic bench a 100 ps sampler offset drives the trim to
       its end and raises cal_fail (case sampler_offset), and a 40 ps offset
       is trimmed out (case sampler_trimmed).
   * - 15
     - The divider and outbuf benches drive from an ideal half-sine, the vco
       bench reads frequency before the bias settles, the DTC code is rounded
       without shaping, and the pump's net charge was taken at 250 ps pulses.
     - medium
     - Drive from the core's own swing, read after the bias settles, shape the
       rounding error out of the band, and measure at the PFD's real pulse.
     - The divider bench now drives from the tank's own waveform (its
       harmonics, taken in the same run) and the outbuf bench from the
       oscillator itself. The vco bench starts its bias nodes at their
       settled levels and prints the drift within its window
       (drift_max_mhz). The loop bench reads the pump's net charge at the
       real pulses, and the cp bench prints it behind the PFD's own reset
       (-3.02 fC with 534 ps at tt). The DTC code's rounding error is shaped
       by first-order error feedback, checked by the modulator testbench
       (running error sum within half a code) and by the reference's
       in-band error at N 28.01. The model's spur row is pending.

5. Findings of the review of the logic, model and corners
=========================================================

The landing of the logic, the model and the corners (04393d3) was read as a
design review, with runs of the vco_noise bench at tt, oscillator runs with a
source at one pair device's gate, and a .noise run of one pair device. The
table keeps its findings with the part that answers each. A test that is not
built yet is marked pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - The vco_noise bench takes the 1/f3 corner against a white floor that
       holds the bias network's thermal noise, flat below its 146 kHz pole,
       so a noisier oscillator passes the corner row more easily (0.08 and
       0.17 kHz printed, against 60 and 118 kHz from the tank nodes alone).
       The pair's flicker is counted only as drain current. Taken as a
       threshold fluctuation through about -496 MHz/V a device, it gives
       about -120 dBc/Hz at 1 MHz and a corner near 0.7 MHz. The bias
       network costs about 8 dB of the oscillator's FoM.
     - high
     - The corner is taken against the 1/f^2 floor of the tank nodes and the
       pair, and the bias network's share at 1 MHz becomes a row of its own,
       at most 10 %. The pair's flicker is counted both as drain current
       through the ISF and as threshold fluctuation through each device's
       gate pushing, and the worse of the two counts. The gate bias moves to
       where the pushing is small and is fed from a low-noise node that
       tracks the core rail.
     - The vco_noise bench at every corner, with the 1/f3 corner taken
       against the tank and pair's own floor and the pair's flicker counted
       as drain current and as threshold fluctuation, the worse of the two
       in rows flicker_corner and oscillator_pn. Project row bias_share holds
       the bias network's share at 1 MHz to at most 10 %, and the gate-bias
       sweep has its own make target (gate bias datasheet). On the four-slice
       core with the diode bias (``signoff sim`` of vco_noise at each corner
       on f014fcf) the corner is 27.9 to 52.2 kHz and the share 4.2 to 6.4 %,
       while oscillator_pn misses at slow (-112.0 dBc/Hz).
   * - 17
     - The pump spans 26.25 to 80 uA (3.05:1), while the icp law needs about
       5.9:1 over the chord Kvco (86 to 196 MHz/V), the shape table (0.531 to
       1.309) and N. With icp clamped at its ends the loop gain is 30 to 34 %
       low at the window's bottom and 22 to 29 % high at its top. One count
       of the Kvco difference adds 5 to 10 %, and the shape comes from tt
       alone.
     - high
     - The four-slice varactor in the oscillator, icp over at least 5:1 in
       steps of 5 % or less, a Kvco count of twice the resolution, and the
       shape measured per corner or replaced by a background loop-gain
       calibration.
     - The four-slice varactor with project row kvco_ratio on the vco bench
       (1.159 to 1.450 over every corner and temperature end, ``signoff sim``
       of e603ee7). The cp bench's rows cp_icp_range (at least 5:1, 5.99 at
       every corner) and cp_icp_step (4.55 % at most) on the six-bit pump,
       whose reference tracks R1 (Icp x R1 within 1.0 % over the corners).
       The model bench's rows bandwidth and peaking at every corner over
       lock points across the window at N 28.0 and 29.4, with each Kvco
       count also one count high and low: 0.79 to 1.26 MHz and at most
       1.22 dB (``signoff sim`` of the model at each corner on 37944ea). The
       loop gain still spreads 0.79 to 1.25 of its target, against +/-10 %,
       mostly from the one-count errors, and stays pending under logic.
   * - 18
     - The sequence spends about 13.2 us before the pump is enabled (START
       1.0 us, band search 4.4 us, Kvco count about 7.86 us), so the earliest
       lock is about 18.4 us with no settling at all. The loop then closes
       with the divider's free-running phase, and the tail through the
       filter's 69 kHz zero takes about 12 us to bring an 8 ns phase offset
       to 1 ppm (about 15 us for a 1 % frequency offset). The closed-loop logic
       bench locks in 21.7 to 30.9 us, and every channel write goes back to
       START.
     - high
     - The counters are held and released on the ref_d edge that enables the
       pump. The Kvco count is cut to about 2 us and vtune preset near the
       expected lock point. Each band's Kvco is kept from power-up, so a
       channel write within reach of the band skips START and the count.
     - The model's lock_time at every corner on the worst channel, the
       divider bench's project row release_error at every corner, and a
       logic-bench channel write to an adjacent band that must lock within
       20 us. The model prints 38.9, 38.9 and 32.8 us at tt, slow and fast
       (whole sign-off run of 3f5ebca), held by the near-integer channels' start-up
       calibration and, at slow, by the mean DTC code moving with the
       background LMS; the release misses at fast (-308.7 ps on 6e37d9f) and
       the adjacent-band write does not lock within 20 us with the bench's
       seed (e4eb509). All three are pending.
   * - 19
     - The model assumes a balance-trim step of 1 ps, while the sampler bench
       measures 2.71 ps at tt, 3.56 ps at slow and 2.20 ps at fast. Where the
       balance falls between two codes the sampler's sign stays fixed for a
       whole trim block, and with 0.45 ps rms of noise the lock detector
       never asserts for 58 % of balance positions at 2.71 ps and 75 % at
       3.56 ps. The closed-loop logic bench locks at N 28.0 only with its
       plant's 0.45 ps of reference jitter.
     - high
     - A trim step of at most 1 ps at every corner, or lock judged from the
       trim code holding within one step for several blocks, vtune inside the
       window and two passing counts. The model takes the measured step.
     - Logic-bench cases half_step_quiet and half_step_noisy (balance half
       a trim step off at N 28.0, 0.2 and 0.45 ps of reference jitter) lock
       in 4397 and 4333 cycles (e4eb509). The model takes the step its
       sampler run measures, 2.71, 3.56 and 2.20 ps a code at tt, slow and
       fast.
   * - 20
     - The vco_noise bench's initial condition charges the coupling
       capacitors, and through the 56 ns gate time constant the gates sit at
       0.62 and 0.30 V in place of 0.467 V for the whole run. Started at
       their settled charge (band 0, tt), the frequency moves from 3.9115 to
       3.9192 GHz, the core current from 4.17 to 3.55 mA, the gate pushing
       from -915 to -1001 MHz/V and the kick linearity from 1.098 to 1.024.
     - medium
     - The gates are started at their settled charge, as in the vco bench,
       their means are printed, and the noise rows are run again.
     - The vco_noise bench with the gates started settled, and project row
       gate_settle (gate_offset_mv at most 2 mV), 0.12 to 0.14 mV at every
       corner (f014fcf). Row kick_linearity reads 0.991 to 1.014.
   * - 21
     - The settling run lasts 2 us and reads settle_us against the mean of its
       own last 20 cycles while its error still drifts by about 2.5 ps a
       microsecond, so the figure follows the run's length (1.27, 1.48 and
       1.53 us for runs cut at 1.7, 1.95 and 2 us at tt). The model's own
       half-period step comes within 1 ps of its final error only after
       4.78 us at tt.
     - medium
     - The settling run goes on until the error's drift over its last
       microsecond is under 1 ps (about 5 to 6 us), and settle_us is read
       against the final value. The model is compared with the run cycle by
       cycle over its whole length.
     - The loop bench's settle row with the tail's drift printed, and row
       model_agreement from the same run. Both are pending.
   * - 22a
     - The design notes carried merge markers and ran mostly to bench
       run-time accounts.
     - low
     - Each design failure kept short with its cause and fix, and the run
       times in a section of their own.
     - The design notes, rewritten.
   * - 22b
     - Entry 1 of this table quoted superseded bandwidth and peaking figures.
     - low
     - The figures of the current model bench.
     - Entry 1 of section 2, from the whole sign-off run of ecc3a96.
   * - 22c
     - The gate and varactor-feed rppd resistors carry no flicker in the
       vco_noise bench, so poly 1/f through about 1000 MHz/V of pushing is
       not counted.
     - low
     - The rppd flicker counted with the other bias-network sources.
     - The vco_noise bench counts the flicker of every rppd that carries a DC
       current and prints which carry none.
   * - 22d
     - The model's tank has five points a band and is carried 0.15 V past
       them, so the local Kvco near the window ends is interpolated, not
       measured.
     - low
     - Pending: tank points measured up to the window ends.
     - The model bench's tank points, pending.
   * - 22e
     - At slow the model reads the DTC with 3.7 ps of INL, most of it beyond
       the LMS's gain and quadratic terms, and the near-integer channels'
       tones at 0.504 MHz (-39.5 to -41.7 dBc) miss the spur row.
     - low
     - Pending: thermometer-coded upper bits in the DTC, or a calibration of
       the residual INL by segment.
     - The model bench's spur row, met at every corner on the four-slice
       core (-40.19 dBc at slow, f014fcf), with the planted fault
       dtc_msb_group aimed at it.
   * - 22f
     - The whole sign-off run took 278 CPU-minutes on 8 cores, and a 2-core
       machine finishes about 210 in its 120 minutes.
     - low
     - Pending. The loop bench at tt (59 CPU-minutes) is the largest part.
     - The CI time, pending.
   * - 23
     - At ss, 1.14 V and -40 C the prescaler's clock lost swing and duty, and
       the divider miscounted over the whole output range.
     - high
     - A four-stage clock buffer with a light first-stage load.
     - Row divider_range.
   * - 24
     - At slow and fast the bow followed the gain's slew from GAIN_RESET to
       an end, raising cal_fail on converging calibrations.
     - medium
     - The bow holds after any gain block that agreed.
     - Model bench row cal_fail; dtc_lms_tb cases half-slow and half-fast.
