=========================
assay-tank design notes
=========================

1. Design failures
==================

Each note gives a failure met while a block or its bench was designed, its
cause, and its fix or, where the case is still open, its best figure. Runs
are of the schematic unless a note names another view. Bench run times are
given in section 3.

1.1 Logic and co-simulation
---------------------------

**Plusarg taken as a deck parameter.** A d_cosim ``sim_args`` entry of the
form ``+log=run.log`` stopped ngspice with "Undefined parameter", because
ngspice reads ``name=value`` there as a deck parameter. ngspice also lowercases
the vvp path. Only numeric plusargs are passed now, the log always goes to
``dsm.log`` in the run folder, and ``assay.cosim.netlist`` refuses a path with
capitals.

**Inline comment on an element line.** A wire-load capacitor written as
``Cw_net net vss 2f  * est. wire`` fails with "unknown parameter (*)", and so
does any ``*`` comment after device parameters. ngspice takes ``*`` as a
comment only at the start of a line, so inline comments in every deck start
with ``$``.

**$isunknown on a concatenation.** Icarus 13 returned 1 from ``$isunknown`` on
a concatenation of nets whose values were all known. The testbenches test for
unknown values with a reduction XOR instead.

**Bridge timing at a coarse step.** With a 20 ps maximum step the adc_bridge
logged clock edges up to about 3 ps late. S and the DTC code change half a
reference period away from the rising edges, so the modulator is not affected.

1.2 Synthesizer logic
---------------------

**Kvco count too coarse and too long.** Each of the two Kvco counts can be one
off as the window meets the prescaler's phase, so their difference is good to
two counts. At 256 cycles and the 0.35 V between the preset levels it is 13 to
32 counts over 75 to 175 MHz/V, which sets icp only to within 6 to 15 %. In
the sequencer testbench (Icarus, logic with a plant model) the count read 30
against 31.4 at 175 MHz/V and 13 against 14.3 at 80 MHz/V, and the
measurement took 6.86 us against the 2.5 us of the lock-time budget. Counting
fvco/4 cannot do better within the budget, so the case is open with the
loop-gain setting (design review, findings 17 and 18).

**Count window spanning lock.** A count of the divider made while the loop
locked read within the tolerance of 896 and let acquisition pass although the
divider miscounted. Lock now takes two passing counts in a row.

**Sign runs during pull-in.** The first sequencer restarted band search on 64
equal sampler signs in acquisition as well, where long runs are normal while
the loop pulls in. Only a window flag or the time-out ends acquisition now,
and the run length counts as loss of lock from calibration on.

**Reset at time zero.** The reset test held rst_n low from time zero, where
Icarus gives the flip-flops no edge, so all 49 output bits stayed unknown until
the first clock edge. The testbench now lowers rst_n 0.5 ns after time zero,
as a pin would fall.

**Multipliers in the code's path.** A first timing check of the logic (Yosys
netlist on the kit's slow library at 1.08 V and 125 C, OpenSTA with an ideal
clock, no wires and no buffering) gave -1.8 ns of setup slack from the residue
through gain x residue, the bow term and the clamp to the DTC code. The
accumulator now runs a step ahead, so gain x residue is registered a step and
the bow's parabola two steps before the code, and the parabola takes 8 residue
bits. The Kvco divider now shifts its dividend from a register in place of a
24-way multiplexer. The check then left -0.7 ns on paths from the modulator's
unbuffered enable (fanout 112), which the flow's buffering must close. It is
no substitute for the flow's own timing.

**Pump range and step.** The pump gave (26 + icp) units, a 2.19:1 range, and
no linear 5-bit code gives both 3:1 and steps of 5 % or less. The pump now has
a range bit (section 1.13), and the logic follows the pump's own law
(section 1.3).

**Bow driven to an end by the gain's slew.** The LMS starts at GAIN_RESET,
the gain of the tt DTC, while the slow DTC needs about 17900 and the fast
one about 47000. While the geared gain slewed through acquisition, the
sampler's signs followed its error, and on a channel whose residue takes few
values they also moved the bow one way. At a fraction of 1/2 the two
regressors coincide. The bow then reached an end and cal_fail was latched on
a calibration that converged or, at N 28.5, left the bow in the gain's
place. The model bench, which now prints cal_fail_channels and bow_peak
(row cal_fail), raised cal_fail on N 28.5 at slow and fast, with the bow
at -484 and 485 and the gain at 26264 and 39480, and on no channel at tt
(``signoff sim`` of the model bench at each corner on fec96ef, schematic
blocks). The logic in Icarus, closed around a plant of that bench's slow
blocks (trim step 3.57 ps, far offset 51.4 ps, 0.5 ps of reference jitter,
sampler gap 0, a study outside the benches), raised cal_fail in CALIBRATE
on N 28.5 with plant seeds 1 to 3 and on N 28.7 with seed 1, and around the
fast blocks on N 28.5 and 28.3, each time with the loop locked.

The bow now holds, at factor 1, through the first gear block and through
every block that follows one in which the gain's net reached
LMS_GEAR_AGREE. On 5986aea the model raises cal_fail on no channel, with
the largest bow at 80, 74 and 77 at tt, slow and fast, lock_time moves from
38.90, 38.91 and 32.82 us to 34.67, 38.75 and 32.83 us, and spur from
-52.7, -47.8 and -54.6 dBc to -52.0, -49.5 and -52.4 dBc. The study plant
with the new logic raised no cal_fail on seven channels from N 28.3 to 29.4
at slow (seeds 1 to 3, and seeds 1 and 2 with 1.5 ps of jitter) or on five
at fast (seeds 1 and 2), and its largest bow was 126. The logic bench still fails band_edge and
adjacent_band alone, but run by hand with plant seed 3 the write of
adjacent_band now spends 961 cycles in acquisition against 705 and misses
its 2500 cycles. A dtc_lms_tb case on five residues (N 29.4) from the slow
gain did not show the fault, because the testbench's phase model removes
the error's mean every cycle, so the testbench runs the fraction 1/2 from
the slow and the fast gain instead.

1.3 Logic closed around the model
---------------------------------

The runs of this section are of the closed-loop logic bench
(``signoff sim signoff/pll.toml logic``, Icarus and the model with the
nominal blocks at tt, before the band_edge case was added), unless a note
names a patched copy. At first no case reached locked. After the fixes below
the run of edfa198 passed every check of its 10 cases, with locks 2709 to 3861
cycles after the channel write, which is still over the lock-time budget
(design review, finding 18).

**Acquisition time-out before the phase settles.** The divider runs freely
through the Kvco count, so acquisition starts with nanoseconds of phase error,
which decays with the filter's slow pole (R1 C1 is 2.3 us, about 250 cycles).
At N 28.0 the error fell from 2.1 ns to 43 ps by the end of the 1000 cycles of
ACQUIRE_TIMEOUT, and the sampler never changed sign before the time-out
restarted the sequence. A copy with a time-out of 2047 cycles locked
range_high, window_high, channel_step, frequency_kick and gain_range 2900 to
3800 cycles after enable, but not range_low, window_low or sampler_offset. The
logic cannot align the divider, so ACQUIRE_TIMEOUT is now 3000 cycles on a
12-bit timer, and vtune is preset back to vmid while icp is worked out. This
brings C1 nearer its final voltage, and the tail grows with that distance
(about 1 ns for 0.1 V at 35 uA).

**Pump free during the Kvco division.** For the 26 cycles of the icp division
no preset is asserted and the modulator is held, and the logic had no pump
enable, so in case window_low the detector drove vtune from the high preset
level to 1.05 V. The pull-back overshot to 0.374 V and the window flag
restarted the sequence. The sequencer now drives pump_enable from a
flip-flop, high from ACQUIRE on, and the synthesizer deck holds the PFD in
reset while pump_enable is low.

**Sampler offset never reaches cal_fail.** With the decision 100 ps off the
balance point every decision was early, the lock detector saw no sign change,
and the trim, which adapted only from CALIBRATE on, never moved (16000
cycles at trim 32, cal_fail low). The trim now adapts with the lock detector
from ACQUIRE_SETTLE cycles into acquisition, keeps its code through a
restart, and raises cal_fail at either end.

**Loss of lock after a trim step.** On the copy with the 2047-cycle time-out,
window_high, channel_step and frequency_kick lost LOCKED 67 cycles after it
was asserted, on a run of 64 early decisions. The trim had stepped from 32 to
31 as LOCKED began, and one step (2.74 ps) moved the decision point out of the
error's spread of about 1 ps. With the plant's step cut to 0.5 ps on a second
copy, LOCKED held for the 768 cycles of the check. A step that overshoots is
undone within about one trim block, so LOCK_RUN is now two trim blocks. A
restart of the run count on every trim step was not taken, because the trim
also steps every block during a real loss of lock and would then hide it.
With the circuit's trim step the lock detector can still fail to assert
(design review, finding 19).

**Trim following the acquisition tail.** With blocks of 256 cycles the 100 ps
offset case still ended at trim 46 after 16000 cycles, because the phase
error lay above the decision point for the first 500 to 700 cycles of each
attempt, so the trim walked down two or three steps before it turned. In
frequency_kick the trim followed the tail after the relock down to code 26
and came back at one step in 256 cycles. TRIM_BLOCK is now 64 cycles with a threshold of 16, twice the
spread of 64 random decisions, and the 100 ps case reaches trim 63 within its
first attempt.

**Pump's first kicks across the window.** In the model's sequence (test blocks
with straight tuning curves, lock point 0.695 V) the first pump pulses after
release, with nearly a reference period of divider error, drove vtune to
0.87 V through R1 for 60 to 90 cycles, and the window flag ended every
attempt. ACQUIRE_SETTLE, during which the flags and the trim are ignored, is
now 128 cycles.

**Pump law.** The logic took the pump as (15 + icp) units of 1.6 uA, while the
pump gives 1.25 uA x (21 + icp[3:0]), raised by 32/18 with icp[4]. loop_gain
now works out the target current in units of 1.25/18 uA and takes the code
nearest it in current, from a table of midpoints made from the pump's law,
and the model's icp_code does the same. The reset code is 16 (46.7 uA),
nearest the former reset current.

**Model's sequence behind the logic.** model/sequence.py still ended
acquisition on a run of LOCK_RUN signs, held the high preset through the icp
division and adapted the trim only from lock. It now follows the logic in
each of these, with a test that the first attempt rides out the sign runs of
the phase tail and one that a 100 ps offset drives the trim to its end.

1.4 Phase-domain model
----------------------

The figures of this section are from the model bench at tt
(``signoff sim signoff/pll.toml model --corner tt``, 8cf4459), fed by the
block runs at that corner, unless a note names another run.

**Lock detector slips during acquisition.** The Kvco count leaves vtune at the
high preset level, up to 0.35 V from the lock point, and the phase error then
keeps one sign for microseconds while C1 charges through R1 (2.3 us). The
model's sequence ended every attempt on the lock detector's run of 64 signs,
and on the two near-integer channels of band 7 on vtune crossing the 0.38 V
threshold, so no channel locked within 40 us. The model's sequence now
follows the logic (section 1.3). The model bench still prints no lock_time_us
at tt or slow (whole sign-off run of 657ee79), so the lock_time row is open.

**Lock time over the budget without restarts too.** With the restarts left
out, the preset is released 12.27 us after reset, of which the two Kvco
counts take 6.8 us (KVCO_SETTLE 150, KVCO_WINDOW 256) against 2.5 us in the
budget. The oscillator reaches 1 ppm 25.0 to 34.3 us after reset, the tail
being set by the filter's zero. This is open (design review, finding 18).

**Bandwidth and peaking follow the local Kvco.** Band 10 at tt falls
34 MHz/V at 0.35 V and 215 MHz/V at 0.80 V, and icp was set from the chord
between the preset levels, so the bandwidth ran from 0.31 to 1.93 MHz over
lock points across the window and the peaking reached 2.13 dB at its top.
icp is now set from the Kvco at the lock point (section 1.16).

**LMS turned round on near-integer channels.** On N 28.004 the residue moves
0.004 a cycle, its tone (0.5 MHz) lies inside the bandwidth, and the loop's
phase shift turns the sign-sign gradient round. On test blocks (straight
tuning curves, a linear DTC of 1.2 ps) the gain walked to 31044 against about
30470 after 6000 cycles, and the spur rose to -34 dBc. The model calibrates
such channels on the fraction 1/32 away (tone at 3.9 MHz) and holds the
coefficients, which the logic can do through CONTROL_LMS_HOLD, and the worst
spur at tt was then -51.5 dBc. The logic's own sequence adapts in every locked
state, and with it these channels do not settle within 1 ppm, so the case is
open with the LMS logic.

**Band picked at vmid leaves the window at slow.** At slow, band search picks
band 9 for N 28.0 and 28.004 from its counts at vmid, but band 9 reaches
3.5005 GHz only at 0.21 V, below the window, where the varactor has run out of
range (model bench at slow, aa2b1b4). Acquisition there rails and restarts,
and the spur run on N 28.004 in that band reads -4.6 dBc. Band search must
weigh the counts with the varactor's shape (the lower half of the window tunes
three to six times less than the upper half), or the bank must step finer at
the bottom of the range. This is open.

**Lock read from the fractional tone.** A 64-cycle mean of the frequency read
the in-band tone of a near-integer channel, which is a phase modulation, as a
frequency error of about 1 ppm. The lock time now takes the mean over 2 us
centred on each instant, which holds tones of 0.5 MHz and above.

**Preset and pump.** The detector kept driving the pump against the preset
during band search and the Kvco counts. The preset holds only C1's node
(through 3.2 k), and 50 uA for most of each cycle would hold the pump node
and vtune more than 1 V from it through R1. The model holds the pump idle
while a preset is asserted, and the logic does the same through pump_enable
(section 1.3).

**Pump held at the window's currents.** At fast, acquisition drove vtune to
-0.2 V, because the pump had been measured over the window alone and the
model held its end currents beyond it. The pump is now swept from rail to
rail, and each tuning curve is carried 0.15 V past its measured points and
held flat beyond.

**Sampler measurement lost in a merge.** Once the sampler bench was rewritten
around zero net pump charge, the model bench still called the former bench's
sweep and stopped at every corner. It now takes the decision point at mid
trim, the PFD balance point and the reset width from a short steered run of
the sampler bench's deck. At tt that gave a decision point of 26.6 ps against
27.0 ps in the sampler bench itself (model bench on the working copy of
2cf94d5).

1.5 Output buffer
-----------------

**Driver too weak at slow.** The first cut (driver Wn 8 um, pre-driver 2 um)
swung only 0.26 to 1.03 V into 150 fF at the slow corner, because each stage's
delay is set by its own load and the pre-driver starved the driver. A larger
pre-driver and driver fixed it.

**Duty cycle with the real CML buffer.** Driven by the CML buffer, whose
outputs are high for 62 to 68 % of a period, the duty cycle fell to 45 % at
slow and 41 % at slow and -40 C, because each AC-coupled self-biased input
slices its own side at its mean. A half-size latch now compares the two sides
with each other, and the gain stage and driver were re-ratioed (Wp/Wn 2.25 and
2), which holds the duty cycle within 48.5 to 52.1 %.

**Edges paired wrongly in the bench.** A slow edge at the start of the window
gave a rise time of -192 ps. The bench now finds each edge after a falling
50 % crossing, each threshold after the one before, and takes the input edge
one period before the output edge.

**ngspice control language.** ``meas ... when v(a,b)`` is refused, so the
bench builds a ``let`` vector first. A vector of one transient is gone after
the next, so values are kept in ``set`` variables, and ``$x-$y`` without spaces
gave a wrong number, so expressions are written with spaces.

**A 1.0 V buffer rail is too low at slow.** With vbuf at 1.0 V the output does
not reach 20 and 80 % of the rail at ss, because the self-biased stages sit
near threshold. The least rail that works is 1.05 V at ss and 105 C and 1.1 V
at ss and -40 C. This stays open for the buffer regulator, which must then
meet the supply sensitivity at the higher rail.

**Duty cycle with the core's own swing.** Driven by the oscillator itself in
place of a half-sine of pi x vcore, the drain peak is 0.74 V at slow, and the
duty cycle there rose from 51.2 to 55.2 % (51.8 to 51.9 % at tt, 51.0 to
50.6 % at fast). No row holds the duty cycle yet, and the case is open
(outbuf_duty) for the buffer's rework with its regulator.

1.6 Oscillator
--------------

**Coil mutual subtracted.** Both halves of the coil were first written from
the tank node to the centre tap, so the coupling subtracted and the
differential mode saw L(1-k). The tank resonated near 9 GHz with a decaying
0.1 V swing. Half b is now written from the tap outwards, so the mutual adds.

**Varactor edge at the window's end.** With the varactor gates on the tank,
the inversion edge sat at the bottom of the 0.35 to 0.80 V window and the span
was only 11 to 29 MHz. The gates now sit at the vtune common node with the
channels on the tank, which centres the edge. Kvco is negative as a result,
since the frequency falls as vtune rises, and the pump's polarity follows
(section 1.22).

**Varactor channel loss.** At L = 0.5 um the varactor's channel resistance
stopped the oscillation at vtune 0.8 V. It is now 96 um by 0.25 um.

**No start at ss, -40 C and 1.14 V.** With a 96 um pair and a 0.438 V gate
bias the AC analysis gave a positive real part of the tank impedance
(+764 ohm) and the tank never started, and a 128 um pair took 97 ns. The pair
is now 160 um by 0.3 um with the gate bias at 0.48 V (0.456 V at 1.14 V),
which starts in 16.8 ns there.

**Kick biased the frequency.** A 0.3 V initial kick moved the gate and bias DC
levels, which settle over tens of ns, so a 6 to 14 ns window read 7 to 9 MHz
off the 50 ns value. A 0.2 V kick reads within 1 to 3 MHz at tt and slow and
3 to 7 MHz at fast. The vco bench has since moved to settled starts
(section 1.8).

**Band gap at slow and -40 C.** Cold, the varactor span shrinks by about 25 %,
and the bank's LSB was 4 % under its binary weight, which left 1.8 % of
overlap into band 8. The varactor was widened from 84 to 96 um and the bank
trimmed (LSB +4 %, MSB -0.7 %), giving 19.3 % there. The case stays as a row
of the configuration (band overlap at both temperature ends).

**Time step at a crossing.** At ff, 105 C and 1.14 V band 0 stopped with
"timestep too small". The frequency run now retries once with reltol 1e-4.

**Swing short of hard Class-D.** The drains swing from 0 V to 0.78 to 0.94 V
over the corners, not to pi x vcore, and the core draws 4.5 to 6.7 mA against
the plan's 4 mA, mostly bias current that the cold slow start-up needs. More
gate drive did not close the gap (section 1.7), and the case is open.

1.7 Oscillator trap, gate drive and bias
----------------------------------------

**Trap tuned too high.** With k 0.6 the common-mode resonance sat at 2.35 to
2.55 times the carrier, because the biased pair adds capacitance that the
differential mode sees and the common mode does not. At k 0.46 with 0.64 nH
halves (L(1+k) kept at 0.93 nH) AC runs of the tank with the pair biased gave
1.88 to 2.26 over the corners. The spread comes from the bank's single-ended
capacitance, which both modes see, and from the cap_cmim corner, and it is
only a little narrower than the 1.8 to 2.2 window. The coil is now k 0.42
with 0.654 nH halves, which centres the spread in the window with under 1 %
to spare at either end.

**Gate coupling.** The 2 pF coupling capacitors passed 0.80 of the drain swing
to the gates. At 5 pF the gates saw 0.91 of it at tt but 0.887 at ff, where
cap_cmim is 10 % low, so the capacitors are now 6.5 pF (0.91 at ff). The gate
resistors went from 20 k to 8 k, which keeps the gates' time constant near its
former 50 ns (56 ns). The fixed capacitors went from 0.75 to 0.615 pF, which
takes out the 0.08 pF a side that the larger coupling capacitors add and the
1.2 % that the stronger drive took off the carrier. The drains still peak at
0.86 V in band 7 at tt (0.91 V at most), not at pi x vcore, because each drain
stays under 0.12 V for only 31 % of the period, so its high part is wider than
a half-sine and peaks lower for the same mean. More coupling did not move it
(0.85 V at 0.80, 0.87 V at 0.92), and a higher bias is not the fix, so the
case is open with the vco_noise bench.

**Gate bias on the bare supply.** The gate bias was 6/15 of vdd, with 0.018
of vdd's ripple at 10 MHz on the gates. A divider of the core rail alone
cannot reach the 0.45 V or so that the pair needs to start at ss and -40 C.
The bias is now vcore plus 1/11 of (vdd - vcore), from a 2 M and 200 k rppd
divider into 6 pF (1.1 us), which passes about 1/760 of vdd's ripple at
10 MHz by hand calculation. It sits at 0.473 V at tt and 0.458 V at ss and
1.14 V, against 0.480 and 0.456 V before.

**Gate bias at the pair's C-V edge.** At 0.47 V the 160u pair's gates sat
near its C-V edge, the gate bias pushed the frequency by about -915 MHz/V, and
the bias network made 79 % of the phase noise at 1 MHz. A sweep of a forced
bias (gate bias datasheet, section 3) showed the pushing falling 2.5 to 3.7
times from 0.55 to 0.80 V and flattening above, while the gate's peak rose
towards the 1.32 V rating at the cold corners. The pair is now 60u with 1.2 k
gate resistors, and vcobias holds the gates one diode drop above the core
rail (0.800 V at tt), fed by a PMOS mirror whose reference is vcore across
8 k, behind 3.4 k and 294 pF of NMOS gate. The gates peak at 1.263 V at most
(vco bench, tt at -40 C), and one device's gate pushes -78 MHz/V in band 0 at
tt (vco_noise bench).

**Bias mirror in triode.** With 4 um mirror fingers the output device sat at
the edge of triode at ss and 1.14 V, and vbias followed vdd at -20 dB at DC.
The fingers are now 12 um; 16 um lifted the mirror gate into the pair's drain
range at ff and 105 C. The amplifier's load went from 4 to 10 um long, which
raised its gain from 35 to 62, and its PMOS pair from 10 to 40 um, because the
narrow pair pushed the tail out of saturation.

**Bias testbench traps.** ngspice's .noise stops when its input source has no
AC value, and meas does not work on noise plots, so the testbench takes vdd as
the input and reads two points of the spectrum. A PWL source's DC value sets
the transient's operating point, so the power-up sets it to zero first.

**Tuning read before the bias settled.** Once the tank swings, the gates and
the varactor node rectify. At tt in band 7 the gates' common mean fell about
5 mV below the DC bias and vtune 4 to 6 mV below its source, and that charge
came back through the gate resistors from the 1.1 us bias filter and through
the filter output, so after a 0.2 V kick the frequency still drifted 1.5 MHz
over 34 ns. The run then started from a 4 mA, 200 ps current pulse between
the tank nodes, with the gates and the tuning and varactor nodes started
above their DC levels by the drop that a 4 ns probe run measured. That left
the varactor node 1 to 3 mV off at the top of the window and up to 0.7 MHz of
drift. The vco bench now starts each point from the settled offsets of the
run before (section 1.8), while the divider and loop benches still read with
the probe.

**Varactor feed.** The varactor's common node is a virtual ground in the
differential mode, so its feed resistor costs no Q. At 40 k it put a pole
near 10 MHz into the loop, and its thermal noise at 150 MHz/V alone came to
about -111 dBc/Hz at 1 MHz (hand calculation). The feed is now 5 k, with a
pole near 80 MHz and -120 dBc/Hz.

The vco bench (``signoff sim signoff/pll.toml vco``) on 7a1212e gave the
figures below after these changes, each over both temperature ends of its
corner. The common-mode ratio is the common-mode resonance over the carrier, and
the threshold overlap is the least overlap of the bands between the window
thresholds.

============================  ==============  ================  ==============
Figure                        tt              slow              fast
============================  ==============  ================  ==============
Common-mode ratio             1.891 to 2.120  1.815 to 2.043    1.963 to 2.198
Gate coupling, least          0.925           0.938             0.909
Drain peak                    0.910 V         0.818 V           0.987 V
Threshold overlap (-40 C)     14.6 MHz        3.50 MHz, missed  22.3 MHz
Drift in the window, largest  0.58 MHz        0.67 MHz          0.37 MHz
============================  ==============  ================  ==============

The ratio's spread over the corners (1.815 to 2.198) fills the window, so any
change of the tank's single-ended capacitance must be checked against both
ratio rows. At tt, band 8 reaches 3.5625 GHz (N 28.5) at vtune 0.676 V with a
local Kvco of -172 MHz/V.

1.8 Oscillator bench reads
--------------------------

Each point of the vco bench (16 bands at 0.35, 0.38, 0.77 and 0.80 V) is one
transient read over 3 ns from 0.5 ns after its swing settles, but never
before 1.5 ns. The bands are swept at one tuning voltage at a time, in
alternate directions. The gates, the varactor's common node and the tuning
node are fed through resistors alone, so once the tank swings their period
means follow the DC level, less the rectified drop, plus a slope times the
charge that has come through the feed resistor. A straight line through the
means against that charge gives the drop, and each run starts those nodes at
the offsets fitted in the run before. A run is repeated from its own estimate
until its start lies within 0.2 mV (gates), 1.5 mV (common node) and 0.5 mV
(tuning node) of it. At tt these reads moved every row by under 2.5 % of its
margin against the probe reads (d9f47b4 against 2408aa6), while the largest
bias-node offset fell from 2.31 to 0.60 mV and the drift within the window
from 0.48 to 0.10 MHz.

**Gate start scattered in the probe.** The probe took the gates' drop from
their mean over 2 to 4 ns, which is not a whole number of periods, and the
start moved by up to 1.5 mV between neighbouring bands. With a gate pushing of
-915 MHz/V the frequencies scattered about a smooth curve over the bands by
0.16 to 0.29 MHz rms at tt. The fitted start uses whole periods, and the
scatter is now 0.059 to 0.078 MHz rms.

**Common node not settled at the top of the window.** The probe's start left
the common node up to 2.6 mV high and still falling in the read window at
0.77 and 0.80 V, and with Kvco negative the read was low. At 105 C the
chained reads of 37d17bb lie 0.2 to 1.3 MHz above the probe reads, with the
common node within 1 mV of vtune.

**Estimate cycled at the top of the window.** At 0.77 and 0.80 V the common
node's estimate moved by about -1.3 times its start's error, so the plain
update alternated between two starts 15 mV apart, and band 15 at 0.80 V
stopped after five runs at tt. A repeated run now takes a secant step through
the last two tries, and the gain found there sets the start of the next band.

**Swing still building at ss and -40 C.** With a fixed window of 1.5 to
4.5 ns the bench stopped in band 6 at 0.77 V after six runs. The swing took
about 2 ns to come within 1 % of its last cycle, against 1 ns at tt, and the
offset fit, which took the swing as settled from 1 ns on, jumped between
starts 400 mV apart. Each run now finds the crossing after which its swing
stays within 1 % of its last cycle. The fit starts there and the window
0.5 ns later, and a run whose swing settles later than planned is repeated
with the later window.

**Extrapolated starts.** A start extrapolated from the two bands before
doubled the estimates' scatter, and across a change of tuning voltage it used
a point of the other voltage. Each band now starts where the last run of the
band before puts the settled offsets.

**Reruns at slow and -40 C.** The chained reads take 72 to 74 runs for the 64
points at tt, but 124 runs at slow and -40 C on 2408aa6 (148 on f3a7823),
because most estimates there fall outside the 1.5 mV tolerance of their
start. Only 5 of the 84 repeats on f3a7823 came from a late swing, and in the
points examined a free fit of the first run already agreed with its start, so
the charge slopes carried from run to run are the likely cause. This is open
(vco_reruns). That corner gave 3.34 MHz between the thresholds and 19.57 % of
band overlap on 2408aa6.

1.9 Oscillator phase noise
--------------------------

The vco_noise bench reads the ISF of both tank nodes from charge kicks in
bands 0 and 15 and combines it with the devices' noise from .noise runs and
with the simulated pushing of the bias nodes.

**Kick shifts read against a fitted drift.** The first kick run fitted the
tank's zero crossings as a cubic drift with one step per kick. The gates and
the varactor's common node settle over tens of ns, so the period moved by
0.2 ps over the 88 ns run, the fit left 370 fs rms against kick shifts of 50
to 300 fs, and a kick of twice the charge read -1.9 times the shift of a
single one. Each kicked run is now paired with the same run unkicked, and a
kick's shift is the change of their crossing offset.

**Kick on a crossing.** A kick placed at a zero crossing moved that crossing
by 160 fs and spoilt the level read before the kick. Crossings less than
0.05 of a period before a kick are left out.

**Kicks placed from a short run.** Kick times taken from the 11 ns run's
period left gaps of up to 0.11 of a cycle between kick phases over the long
run, and a double kick read 1.18 to 1.41 times its expected shift, because
the single kicks it was compared with sat at other phases. The kicks are now
placed on the crossings of the unkicked run itself, and each linearity kick
repeats the phase of a single kick.

**Kicks closer than their settling.** With the retuned tank the bench stopped
in band 15 at tt with fewer than two settled crossings after a kick. Kicks go
four cycles apart, and a kick at phase 0.98 followed by one at phase 0 left
0.97 of a period after the first kick's two settling cycles. A kick whose
phase falls below the one before it now goes one cycle later.

**Kick period from half cycles.** The ISF reading took the period as twice the
median of the half periods before the first kick. The tank's half periods are
unequal (131.1 and 124.6 ps in band 0 at tt), so the period came out 2.5 %
long or short with the parity of the crossings, and every ISF value and phase
with it. It is now the median of whole periods. On the runs of 8fca92f at tt
the ISF's rms in band 15 rose from 0.356 and 0.404 to 0.358 and
0.406 rad/pC, and the phase noise did not move.

**Bias resistors set the phase noise.** The first estimate was -102.0 dBc/Hz
at 1 MHz in band 0 at tt (-101.1 at slow, -103.3 at fast), against the
-114 dBc/Hz of the jitter budget. About 58 % came from the vcobias divider,
whose 34 k source and 2 pF put a pole at 2.3 MHz, so its thermal noise reached
the gates at 1 MHz and pushed the frequency by about -714 MHz/V. The 20 k
gate resistors added 20 % and the 40 k varactor feed 19 %. The gate
resistors are now 8 k and the feed 5 k, and the gate bias comes from a 2 M
and 200 k divider into 6 pF (section 1.7). The bench (37d17bb) then estimates -111.1 dBc/Hz
in band 0 and -112.3 dBc/Hz in band 15 at tt, and runs of 951f803 gave -109.6
at slow and -112.4 at fast. The gate bias pushes the frequency by -915 MHz/V
in band 0. The sources in band 0 at tt are listed below.

=============================================  ===============  =======
Source                                         dBc/Hz at 1 MHz  Share
=============================================  ===============  =======
vcobias source, through the gates              -116.3           30.1 %
Varactor feed (5 k), through vtune             -118.5           17.8 %
Gate resistors (8 k each), through the gates   -119.2 each      30.8 %
Pair, at the tank nodes                        -121.5           10.2 %
Coil                                           -121.7           8.6 %
Others                                                          2.5 %
=============================================  ===============  =======

The bias network still makes up 79 % of the total, and the tank-node sources
alone give -117.8 dBc/Hz. The vcobias share stays flat below the filter's
146 kHz pole, so it sets the close-in noise and pulls the printed 1/f3 corner
down to 0.21 kHz (band 15), far below the pair's own corner of 134 kHz.
Row oscillator_pn is open until the gates get a lower-impedance bias or far
less pushing (design review, finding 16).

**Pair and tuning path after the new bias.** With the 60u pair at the new
bias, the bias network makes 4.2 to 6.4 % of the phase noise at 1 MHz and the
1/f3 corner lies at 28 to 52 kHz under the threshold count, but the estimate
misses -114 dBc/Hz at slow (-112.0 dBc/Hz) by 2 dB (vco_noise, ``signoff sim``
at each corner on f014fcf). The sources in band 0 at tt are listed below.

=============================================  ===============  =======
Source                                         dBc/Hz at 1 MHz  Share
=============================================  ===============  =======
Pair (60u each), threshold count               -116.7           52.9 %
Varactor feed (5 k), through vtune             -120.5           22.4 %
Coil                                           -122.7           13.5 %
Gate resistors (1.2 k each), gates and tank    -127.2            4.9 %
vcobias, through the gates                     -136.4            0.6 %
Others                                                           5.7 %
=============================================  ===============  =======

The pair's own noise now sets the phase noise, and the FoM is 177.5 to
181.7 dB over the corners (2.9 to 3.4 mW of core power at tt), against the 185 dB of the plan.
The varactor feed's share grew with the four slices, whose mid-window Kvco is
higher than the single pair's. The 5 k feed can go lower only with the pole
it sets in the loop in view, and the pair's share needs a larger swing for
its current or a higher tank Q.

**Swing at slow and 105 C.** The miss at slow comes from the swing: band 15
swings 0.41 V differential at slow and 105 C against 0.64 V at tt, a ratio
worth 3.9 dB, more than the 3.3 dB between the two estimates. A 75u pair in a working copy of 8f25762
swung 0.50 V there and gave -112.8 dBc/Hz at slow in band 0 and -113.3 in
band 15 (``signoff sim`` of vco_noise at slow), with the gates peaking at
1.286 V at fast and -40 C (gate sweep at 0.80 V), but its capacitance lowers
the range by about 2 %, which leaves f_high at slow near 3.675 GHz. It was
not taken into the design.

**Kick linearity read in the kick's own transient.** The shifts that the
ratio compares are read 2 to 4 cycles after each kick. A single 10 fC kick on
a at phase 0.5 (band 15 at fast, 100 points a cycle) gave a ratio of 1.06 to
1.10 where the bench reads it and 0.99 to 1.02 from 6 to 8.5 cycles. In the
bench's own kick sequence at that phase the ratio was 1.109, and neither 200
points a cycle, 5 fC or 20 ps kicks, zero-charge copies of the kicks in the
unkicked run nor cubic crossings took it below 1.069 (band 0 at tt), so it is
not the read noise of the crossings. A read after the transient needs kicks
about eight cycles apart, which doubles the kick runs, and the same early
read may leave the ISF itself a few per cent off. The bench also started its
gates unsettled. It now starts them at their settled charge (gate means within
0.15 mV of vbias), and the ratio is 0.991 to 1.014 over the corners on the
four-slice core (vco_noise, ``signoff sim`` at each corner on f014fcf),
within 0.9 to 1.1.

1.10 Four-slice varactor
------------------------

The single varactor pair had its channels on the tank at the core rail, so
its inversion edge lay above the window and the window ran up its lower flank
(band 7 at tt: 57 to 221 MHz/V over 0.35 to 0.80 V, design review, finding
11). The core now holds four inversion-mode pairs on the shared gate node
nvar, fed from vtune through 5 k. Each pair's channels are coupled to the tank
through MIM capacitors about 1.2 times the pair's largest capacitance and
biased through 5 k rppd from a tap of a ladder on the core rail (about 18 mV,
vcore/3, 2 vcore/3 and vcore). A C-V sweep of each slice alone at 1 GHz at tt
puts their edges at 0.30, 0.48, 0.65 and 0.84 V.

**Held channels pulled the ladder.** With 3.1 k ladder sections, the channels
held by the settled start pulled the taps by about 4 mV for about 2 ns, the
channels then sat 5 to 6 mV low, and the start's estimate never converged.
The ladder is now 3 x 620 ohm over a 90 ohm bottom section (205 uA), with
0.6 pF on each tap.

**Slice at vss stalled ngspice.** With slice 1's channels held at vss the
transient stalled in the device's non-quasi-static charge. The bottom tap now
sits about 18 mV above vss.

**Start estimate cycled.** A secant for each held node apart cycled once the
channels were held too, because each node's drop depends on the others. The
start is now one Broyden update over every held node. Estimates of a channel
on its C-V edge still scattered by a few mV with a gain near one, so a slice
whose channel mean over the read window lies within 1.5 mV of its level
counts as settled and keeps its start, and a node that forgets its start
before the fit (slice 3's channels, 0.45 ns) keeps it.

**Drop built up during the start.** With 1.2 k gate resistors and 5 k channel
feeds, a node started at its settled drop ended below its level, because of
the charge that flows while the swing builds up. The start adds that charge
(build_up in assay/oscillator.py). A point started from the operating point
needed 7 to 11 runs, and at tt and -40 C one stopped at 8, so such a point
now gets 12. ngspice sometimes wrote the stop time twice, and the repeated
sample is dropped.

**Settled start lost in mid window.** Started from the operating point, the
settled start kept moving after eight runs at band 0 and 0.575 V, at band 15
and 0.35 V, and in band 7 from 0.40 to 0.75 V. The vco_noise bench now climbs
to 0.575 V through settled starts at 0.35, 0.45 and 0.55 V, and the fcounter
bench climbs from the window's end in steps of at most 0.1 V and falls back
to the operating point when a carried start fails. With the settled start the
fcounter's largest count error rose from 0.31 to 0.95 counts (slow, f014fcf),
inside the 1 count of its row.

**Duplicate instance names.** The band-bit buffers that the vco bench's deck
writes and the cmlbuf loads were both named Xbuf1 and Xbuf2, in the bench's
deck and in benches/vco_start.sp. The band-bit buffers are now Xbit.

**Kvco dip at 105 C.** With slice 3 at 7 um, then 9 um, the sum of the slices
dipped between the edges of slices 3 and 4 at 105 C, and the local Kvco ratio
was 1.524 at slow and 105 C. Slice 3 is now 11 um (1.450). The fixed
capacitors went from 0.95 to 1.05 pF a side, because band 15 at fast and
105 C sat only 24 MHz inside range_low.

The vco bench (``signoff sim`` of e603ee7 at each corner, schematic) then
gave the figures below over both temperature ends and 27 C.

======================================  ==============  ==============  ==============
Figure                                  tt              slow            fast
======================================  ==============  ==============  ==============
Local Kvco ratio, bands 0 and 15        1.170 to 1.344  1.366 to 1.450  1.159 to 1.286
Least overlap between the thresholds    9.08 MHz        7.10 MHz        11.49 MHz
Common-mode ratio                       1.895 to 2.054  1.872 to 2.021  1.918 to 2.086
Kvco between the window ends            96 to 150       92 to 143       101 to 154
Drain peak, largest                     0.890 V         0.851 V         0.919 V
Gate peak, largest                      1.263 V         1.257 V         1.257 V
======================================  ==============  ==============  ==============

The Kvco figures are in MHz/V. The local Kvco shape bends the other way
between the temperature ends, because the slices' edges move, so the logic's
one shape table misses the slow corner's by up to 15.6 % (logic datasheet,
Kvco shape).

1.11 Phase detector and sampler
-------------------------------

**Edges through coarse steps.** The default chgtol (1e-14 C) exceeds the
charge on femtofarad nodes, so the step control let edges through in 40 ps
steps and crossings moved 1 to 7 ps against a 2 ps maximum step. The sampler
bench sets chgtol to 1e-18, which agrees within 0.05 ps on skew and 0.3 ps on
delays with a 2 ps maximum step.

**Unequal reset NAND.** The kit nand2_1 loads its two inputs unequally because
of its stack order, which put the PFD's balance point at -0.73 ps. The reset
NAND is now a symmetric two-stack gate of kit transistors (+0.04 ps).

**Short divider pulse.** A divider pulse ending during the reset widened dn by
up to 32 ps, because the kit flip-flop's reset-to-Q delay depends on the clock
falling mid-reset. Each clock is now the OR of its input and its own output
(kit or2_1), which holds dn within 1 ps for a divider high time of 0.7 to
4 ns.

**Complement timing.** The always-on transmission gate that times upb and dnb
against up and dn arrived 23 ps early at inverter size. It was swept to 0.33
and 1.08 um, which aligns the crossings within 0.3 ps at tt and 4.6 ps at slow.

**Balance point under mismatch.** Four mismatch samples at tt moved the PFD's
balance point by 7 to 20 ps, while the sampler stayed within 2 ps, so the gap
between them was 9.5 to 21 ps against the few ps the plan assumed. The cause
is the kit flip-flops' 0.42 um devices. Twenty ps of a 535 ps pulse is 3.7 %
of the pump charge, which lies inside the balance trim's range but adds to the
pump's own mismatch. A flip-flop of the project's own with larger devices, or
a shorter reset, is the next step. The case is open as row sampler_gap
(section 1.14).

1.12 Sampler bench
------------------

The sampler bench drives ref from the DTC and div from the counters and finds
zero net charge from the pump behind the PFD. Each sample is one steered
transient. ngspice stops 3 ns after each reference edge, the bench reads the
cycles so far and sets the reference and trim sources for the next cycle, and
the run resumes. A sample holds a warm-up cycle that places div, the seven
trim codes at aligned edges, a charge line through -64 and +64 ps, a search
for the decision point at mid code to within 0.7 ps and one at the nulling
code to within 1.2 ps. On the old cell at tt the steered run agreed with the
five separate runs of the former bench within 0.07 ps on every figure
(d9f47b4 against 7a98cf1).

**Mismatch drawn twice.** The pump stood ahead of the sampler in the sweep's
deck and was left out of the other decks. The kit draws every device's
mismatch in deck order, so in a mismatch sample the sweep's sampler was not
the sampler of the fine run, although the bits of both runs made one decision
point. This was found by reading the decks, not by a run. The pump now comes
last in the deck, and every cycle is in one transient.

**A stop read as a failure.** At each stop ngspice reports an interrupted run
together with the last message of its operating point, here "too many
iterations without convergence" from the gmin steps that failed before source
stepping found the point. The bench skips those lines and instead checks that
every stop was reached and that no bit, skew, delay or charge read at a stop
changed by the end of the run.

**KLU at the operating point.** With the KLU solver the operating point of the
deck with the pump fails (singular matrix at an internal node of a bias
resistor), while the default solver finds it, so the bench keeps the default.

**Charge line from fewer cycles.** Fitted to the old bench's 17 sweep values,
a line through -64 ps, +64 ps and the value at zero skew puts zero net charge
at -41.00 ps, against -40.89 ps through all 17. The values scatter by up to
17 aF about a cubic, and at 50 uA a 0.1 fC error moves the zero by 2 ps, so
the line keeps its ends at +/-64 ps.

**Place from the warm-up cycle.** The reference path's first edge
after the operating point is 79 ps slower than later ones, which cost a
place cycle after the warm-up. A ref pulse at 1 ns now settles the path, so
the warm-up cycle places div. Its edge is still about 0.7 ps slow, and every
later cycle is placed from the skew of the one before. The pulse holds up high
until the first div edge, and the pump then leaves 0.18 and 0.04 fC more net
charge in the next two cycles, so the charge line starts with the third probe
cycle (the model bench's run adds one cycle at mid code for the same reason).

**Search from the arbiter's imbalance.** Near the balance point, gdiv - gref
read 0 to 80 ps after the mean of the arbiter's input crossings is a straight
line in the input skew at the arbiter, and its zero lies within a few tenths
of a ps of where the bit changes. The search places each cycle 0.28 ps beyond
the point interpolated from the nearest cycles either side, and falls back to
halving the bracket. The imbalance search agreed with the former bisection
within 0.5 ps in two samples of the old cell (8fca92f against 25ad682). A pair
tens of ps apart is far from a straight line, however, and the model bench's
run of ae7dfe9 crept through ten search cycles from such a pair. A pair is now
interpolated only where both reads stay within 0.25 V at least 5 ps after the
mean crossing, and the same run on 95b49f9 needed four search cycles.

1.13 Balance trim and pump range
--------------------------------

**Balance trim in current.** The first trim added diode width to the pump's
NMOS reference, so its reach in time shrank with the reset pulse and the
pump's up and down currents were matched only at mid code. The trim is now a
6-bit bank of MOS capacitors behind PMOS switches on the sampler's divn node,
with a fixed copy on refn, and the pump's NMOS reference is an exact copy of
its down source. At tt a code step moves the decision point by about 2.7 ps.

**Linear icp DAC short of 3:1.** No 5-bit DAC of fixed weights reaches 3:1 in
steps of 5 % or less (its range ends near 2.67:1). icp4 now opens a 14-unit
branch of the 32-unit reference, which raises every unit by 32/18, and
icp[3:0] adds units to a base of 21.

**DAC range compressed by its cascode.** With one cascode over the whole DAC,
the units' drain voltage followed the DAC's total current, which put code 0
3 % high and code 31 1 % low, for a range of 2.93:1 at tt. Every DAC branch
and both reference branches now have their own cascode and a switch below it
at one current density, and the reference's switched branch is opened at its
cascode's drain. The range is 3.02 to 3.04:1 over the corners, with steps of
at most 4.77 %.

**Net charge at the real reset.** Behind the PFD with aligned inputs, the pump
leaves -3.02 fC a cycle at tt with a 534 ps reset (-4.26 fC with 748 ps at
slow), against -0.46 fC (about 10 ps of static offset) from equal 250 ps
pulses of kit buffers. The cause is not found yet, and the case is open with
row sampler_gap.

**Five trim bits short of the gap.** Driven by the DTC and the counters, the
sampler decided 27.1 ps after the aligned crossings of ref and div at tt,
while the pump reached zero net charge at -40.9 ps, a gap of +68.0 ps at mid
trim. The first bank of 31 units reached only -43.4 to +37.7 ps. A sixth bit
of 32 units doubled the reach, and code 8 then left -0.72 ps.

1.14 Balance trim sense and centre
----------------------------------

**Trim sense against the logic.** A bit at zero switched its unit's load onto
divn, so a higher code took load off the div path and moved the decision
point to later div edges. The logic's trim loop steps the code up on a
surplus of early decisions and expects a higher code to delay div, so the
loop would have run the code to an end on the circuit. This was found by
reading the RTL against the schematic, not in a run, because the closed-loop
logic bench runs on the model, whose trim has the logic's sense. Each bit now
drives its switch through a kit inverter placed last in the cell, so a higher
code adds load and code 32 holds 32 units. The inverters come ahead of the
trim buffers and the pump in the bench's deck, so every mismatch sample drew
new values for the pump.

**Trim not centred on the gap.** With a fixed copy of code 32 on refn, mid
code left the whole gap (+68.0 ps nominal, +49.6 to +92.0 ps over the samples
in the whole sign-off run of 657ee79), and code 0 fell short in two samples.
The copy now holds 6 of its 63 units, which takes about 71 ps off the ref
path at tt.

The ten mismatch samples at tt of the new cell are listed below
(``signoff sim`` with ten samples on ae7dfe9). Every sample keeps 48 ps or
more of reach, so row sampler_trim_reach is met. The decision point spreads
over 17.7 ps, but zero net pump charge spreads over 43.9 ps, so row
sampler_gap waits for the pump and the PFD. In the whole sign-off run of
ecc3a96 the gap at mid trim ran from -33.1 to +17.5 ps, with 5 samples outside
+/-10 ps and at least 53.4 ps of reach left in every sample.

======  =========  =========  =========  =======  ============
Sample  Decision   Zero net   Gap at     Reach    Nulling code,
        point      charge     mid trim   left     gap there
======  =========  =========  =========  =======  ============
1       -52.10 ps  -51.26 ps  -0.83 ps   86.6 ps  32, -0.84 ps
2       -39.67 ps  -32.07 ps  -7.60 ps   73.6 ps  29, +0.54 ps
3       -50.35 ps  -16.38 ps  -33.97 ps  54.4 ps  21, -1.67 ps
4       -44.71 ps  -44.98 ps  +0.27 ps   84.6 ps  32, +0.27 ps
5       -49.21 ps  -31.93 ps  -17.28 ps  71.9 ps  26, +1.00 ps
6       -57.39 ps  -18.37 ps  -39.01 ps  48.1 ps  19, -1.58 ps
7       -41.19 ps  -32.06 ps  -9.13 ps   73.9 ps  29, -1.22 ps
8       -42.99 ps  -49.89 ps  +6.90 ps   76.2 ps  35, -1.74 ps
9       -44.47 ps  -60.32 ps  +15.85 ps  67.6 ps  38, -0.49 ps
10      -41.27 ps  -54.23 ps  +12.96 ps  69.3 ps  37, -0.52 ps
======  =========  =========  =========  =======  ============

The trim's step is 2.58 to 2.81 ps a code over the samples, so the logic's
constants are unchanged. Note that a div edge that reaches the arbiter 40 ps
or more after ref is itself delayed by about 1 ps (178.35 against 177.31 ps at
code 32 with div 64 ps late, sample 1 of the old cell). At zero skew this
holds for codes 32 and above, so the shift at code 0 reads about 1 ps high.

1.15 Charge pump, filter and bias
---------------------------------

**Pump current 20 % high and drifting.** The current DAC's drains sat about
0.35 V above the drain of the ibias diode, and the narrow single devices did
not hold their ratio. A 0.3 V resistor drop now gates matched cascodes over
the reference and the DAC, which are built of identical 2/4 um fingers, so the
current is 44.9 to 46.2 uA at code 10 over the corners.

**Up/down offset at mid trim.** The narrow trim devices carried less current
per micron than the down source's fingers, leaving 3 % of offset at mid trim.
The NMOS reference is now an exact copy of the down source, and the down
source carries a copy of trim bit 4 and its switch.

**Second operating point.** The two cascode-bias branches each needed the
other's voltage to start, and one DC solution at ss and -40 C fell into a
zero-current state (207 % mismatch). One branch now mirrors the ibias
reference.

**Bias outputs off by -6 to +7 %.** The NMOS mirror drains sat at different
drain voltages. The resistor-and-cascode arrangement of the pump fixed it.

**Slow preset.** A 10/20 um transmission gate took 3.05 us to preset the
filter at ss and -40 C. At 30/60 um it settles in 1.9 us, and the sequencer
holds preset for at least 2 us.

**Dummy node below the output.** The follower's output mirrors saw different
drain voltages, which held the dummy node up to 30 mV below the output.
Cascoded mirrors bring it to 4 to 11 mV, and the net charge per cycle at tt
went from -0.80 to -0.46 fC.

**Switch drop at the window's ends.** Body effect weakened the steering
switches, which dropped 60 mV at the window's ends at slow. At 8 um (PMOS) and
4 um (NMOS) the drop is about 30 mV.

**Phase margin with the varactor feed.** The oscillator's varactor feed (40 k
into about 0.4 pF) added a pole that cut the phase margin to 55 deg. R1 went
from 26 to 24 k and C3 from 1.6 to 1.2 pF, which gives 61.3 deg at nominal by
hand calculation.

**Pump high at ff and 105 C.** At ff and 105 C the pump reads 9 % high
(50.0 uA) with the bias block at 21.07 uA. The cause is not found yet.

1.16 Pump current from the Kvco at the lock point
-------------------------------------------------

icp was set from the chord's slope between the preset levels, while the local
Kvco of one band runs about 3.9:1 over the window, so the bandwidth followed
the lock point (design review, finding 11). With band 7 of the vco bench at tt
(8fca92f, 49.5 MHz/V at 0.35 V and 194 MHz/V at 0.80 V on a cubic through its
four points) and the nominal blocks, the model's linearised response gave
0.36 MHz at a lock point of 0.35 V and 1.46 MHz at 0.80 V.

loop_gain now finds the lock point's place in the chord from the two counts
and the channel's count, and divides the target current by the local Kvco
over the chord's at that place, from a 9-point table that tools/kvco_shape.py
generates from the vco bench's tuning curves. The model's icp_code follows it
bit for bit. On the same curves the model's functions gave 0.69 MHz at 0.35 V
(icp 26), 0.95 to 1.13 MHz from 0.38 to 0.80 V and at most 1.13 dB of
peaking, against 1.68 dB, and the closed-loop logic bench (0d864dc) passed its
10 cases. The model bench's sweep moves the band's curve in frequency until N
locks at each point and takes the counts and icp on the moved curve, as a
corner or temperature would move it. The table must be regenerated once the
sliced varactor lands.

**Model tank curve folded back at fast.** The model's tank curves are cubics
carried 0.15 V past their points, and at fast band 11's curve folded back
above 0.80 V (3.521 GHz at 0.95 V against 3.471 GHz at 0.80 V), so the
bisection for a lock point saw no crossing and no spur was run. Carrying the
curves on along their end slopes fixed that but moved the closed-loop logic
bench's gain_range case (cal_fail at gain 48980 rather than at GAIN_MAX), so
the curves stay as they were and the bisection brackets the window first.

**Pump range too narrow for the Kvco spread.** Holding Icp x Kvco needs the
top icp code at N 29 (band 7, -74 MHz/V) and the bottom code, still 9 % high,
at N 28.5 (band 8, -173 MHz/V). In the whole sign-off run of ecc3a96 the model
bench gave 0.667 to 1.181 MHz at tt, 0.446 to 1.603 MHz at slow and 0.719 to
1.021 MHz at fast, against 0.7 to 1.3 MHz, with at most 1.70 dB of peaking
(slow). tt misses only at 0.35 V, below preset_low, where the shape table is
held at its end, and slow runs high where the single varactor's local Kvco is
steepest. The bandwidth row is open (design review, finding 17).

1.17 Reference buffer and DTC
-----------------------------

**Trip point moved with the ramp's slope.** A small inverter read the slow
ramp of the loaded node, so its trip point moved with the input slope and the
delay per code fell by about 20 % across the range. The restoring inverter is
now 2/4 um.

**Codes changed while the loaded node was high.** Plates switched off while
the node was high were then pushed below ground, and their switches conducted
backwards, which gave a history-dependent error near +1 ps at the carries.
The falling edge of the loaded node is now the measured one, its pull-up waits
for a delayed copy of the input, and a reset grounds every floating plate
between the output edge and the pull-up.

**Pull-up not settled.** A 6 um pull-up left the loaded node 25 mV short at
high codes, which cost 0.3 to 0.8 ps. It is now 24 um.

**Large bits' gates lifted.** The 1 V swing of the plates lifted the gates of
the off switches of the large bits through the kit buffers' output
resistance, adding about 1 ps at the carries. Local drivers for bits 5 to 8
now hold those gates.

**Edge read on a straight line.** Most of the bench's former resolution
figure came from reading the output edge on a straight line between time
points, which placed it 0.014 ps late on average. Crossings are now read on a
monotone cubic through the samples.

**Resolution checked on a few codes.** At the sweep's limit (reltol 1e-3,
trtol 0.01) codes 0 to 15, 248 to 263 and 496 to 511 lay within 0.023 ps of a
run with a 1 ps step cap at tt, and codes 0 to 15 within 0.049 ps at slow. The
bench's own check reruns codes 0 to 2 and 254 to 256 only (0.0498 ps at slow,
0.0220 ps at fast, against 0.05 ps), and at ff, 105 C and 1.14 V it stopped
the bench (section 2). A check over every code would need a second sweep at a
tighter limit, which costs more than the sweep itself, so the case is open
(dtc_resolution).

1.18 DTC sweep
--------------

The sweep runs every code in four transients side by side (codes 0 to 147,
148 to 295, 296 to 443 and 444 to 511), next to the order and fine reruns,
because the single sweep ran 50 to 51 minutes in the whole sign-off run
against the bench's 60-minute limit.

**Looser truncation limits read erratic delays.** On 29 codes at tt, with
reltol x trtol ten times the sweep's (1e-4) the delays moved by up to 0.14 ps,
and at 1e-3 by up to 1.3 ps, jumping by 1 ps between neighbouring codes. The
product decides, since reltol 1e-4 with trtol 0.1 stayed within 0.011 ps of
the sweep. Gear at 1e-3 read codes 510 and 511 1.0 to 1.3 ps early, and trap
with xmu 0.45 put every delay about 0.5 ps early. Against a 1 ps step cap on
23 codes at slow, trtol 0.003, 0.01, 0.03 and 0.1 left 0.023, 0.058, 0.145
and 0.352 ps. The error is a lag that every stage from the reference buffer
on adds to, so no one edge or window sets it. The sweep keeps trap at 1e-5.

**Sweep split into parts.** The first cut warmed each part up for
one cycle at the code below its first. The first code after a warm-up from
the operating point then read 0.16 ps off. The pfd flip-flop load also
toggles on every output edge, and warm-ups at codes 145, 293, 441 and 511
gave one output edge at slow against two at code 0, so those parts ran with
the flip-flop in the other state, and their even codes read 0.008 ps late and
their odd codes 0.0075 ps early on average (0.0265 ps at worst). Every part is
now warmed up at code 0 as the single sweep is, then runs from an even code at
least four codes below its own and drops those delays.

**Parts against the single sweep.** At slow (2cdbd70 against the single sweep
of d9f47b4) 304 of the 512 codes matched to 0.0001 ps, 26 moved by more than
0.01 ps, and the largest moved by 0.029 ps (code 218, 0.004 ps rms). These
single moves came and went between trials with two and four lead-in codes,
so they are taken to be time-step noise. The largest step moved from 2.3994 to
2.4062 ps, 1.1 % of its margin to 3 ps, and the range stayed at 1002.44 ps.
This is open (dtc_parts).

**Order rerun and the flip-flop load.** The order rerun is warmed up at code
511, which gives one output edge at slow against two for the sweep's warm-up
at code 0. Codes 510, 1, 384, 127, 256 and 255 of the rerun are therefore read
with the pfd flip-flop in the other state than in the sweep, which can move
them by about 0.01 ps. Code 1 after 510, the largest change at slow, is one of
them. The rerun has not been changed.

**Quiet parts at a looser limit not kept.** ngspice-45 applies an option changed during
a pause only to a run started by the deck's own .tran line. A deck that kept
the sweep's limit from 0.2 ns before each rising edge to 2.0 ns after it and
loosened trtol between cut the accepted points by 44 % at trtol 1 on 19 codes
at slow, but moved the delays by up to 0.070 ps (0.018 ps at trtol 0.1, for
29 % fewer points). The pauses alone moved codes 0 to 15 by up to 0.004 ps,
and the first pause is logged as "Too many iterations without convergence",
which the run checks cannot tell from a real failure. In later runs an option
command followed by resume restarted the transient from its operating point.
The sweep keeps one limit throughout.

1.19 DTC memory
---------------

**Low codes remember a high predecessor at slow.** In the dtc bench at slow
code 1 reads 0.099 ps later after code 510 than after code 0, and code 0 reads
0.058 ps earlier after code 511 than after the warm-up at code 0. Reruns of
those pairs with a 1 ps step cap gave 0.105 and 0.060 ps, so the effect is in
the circuit, not in the time step. The shift of code 1 grows with the
predecessor's switched capacitance (0.006 ps after 256, 0.068 ps after 448,
0.089 ps after 496 and 0.099 ps after 510). At fast no code moved by more
than 0.012 ps. Row dtc_memory is open at slow (0.099 ps against 0.05 ps).

**Plate charge set by a race.** The reset that grounds the floating plates
ended a gate delay after pg fell, 0.41 ns at slow, when the pull-up had
already lifted the ramp past mid-rail. Each floating plate therefore kept a
charge set by the ramp's level at that moment, and that level depended on the
ramp left over from the previous code. The large bank discharges slowly
through the ramp nmos, so after code 510 the ramp was still 6.8 mV up at the
falling edge, against 1.4 mV after code 0. Code 1 then found its floating
plates 2.2 mV lower before its edge and read 0.111 ps later in a diagnostic
run that stepped the sweep deck through codes 0, 1, 510, 1, 0, 511 and 0.

**Reset ended before the pull-up.** A reset that ends when nd1 falls, one
delay stage before pg, with an 8 um clamp that holds the ramp at ground while
rst is high, put the ramp back at ground within a microvolt by the falling
edge, whatever the previous code. In the diagnostic runs the change of code 1
after 510 fell from 0.111 to 0.0024 ps at slow, and in the bench (df832f0)
the predecessor figure was 0.0111 ps at slow and 0.0049 ps at fast. The
floating plates then rested near 0.98 V before an edge, the delay at code 0
fell by about 20 ps at slow and the range grew to 1024.81 ps. Codes 0 to 2
then read 0.053 ps later than with the 1 ps step cap (eef879c), so the sweep
needed trtol 0.005 to pass its resolution check (0.0287 ps).

**Reset change taken out.** In the whole sign-off run of 10d82fe the sampler
bench's operating point failed in 3 of its 10 mismatch samples at tt (gmin and
source stepping failed, "timestep too small" at the first time point). The
deck of sample 6 found its operating point with the former DTC and failed with
the new one, whatever the PFD held. The clamp and the reset taken from nd1
close a loop from the ramp through the output stages and rstb back to the
ramp, which gives the operating point more than one solution. The DTC is back
to the former reset and the sweep to trtol 0.01. A reset without that loop,
for example with the clamp released from a node that the ramp does not drive,
or an operating point that the benches set by .nodeset, is the next step.

1.20 CML buffer, prescaler and counters
---------------------------------------

**CML levels into TSPC.** Clocked straight from the CML levels (0.4 to
1.17 V), the TSPC stages were half on through each edge, the precharge nodes
never reached the rail, and the prescaler divided by 8 or 9 at 3.6 GHz.
A chain of inverters behind a coupling cap, the first self-biased, now gives
rail-to-rail clock edges, with a twin on inn to balance the load.

**Output glitch of the 9-transistor stage.** The stage-3 output pulled low at
each rising clock before stage 2 had discharged, which added cycles above
about 4 GHz. The stage-2 NMOS is now twice the stage-3 NMOS, with a 3 um
output PMOS.

**Slow modulus loop.** Three series PMOS behind an inverter in the modulus
flip-flop made the loop slow. Its first stage is now a NAND form fed by q2b
and gb, with q3 gated through a static NAND with mc.

**Charge sharing in the counter.** With the clocked PMOS at the top of the
first-stage stack, inner-node charge lifted x1 to 0.6 V while the clock was
high, the ring skipped a state and divided by 6. The clocked PMOS now sits
next to x in every first stage.

**Late swallow decode.** The combinational swallow decode (a flip-flop and
three gates, about 450 ps) reached mc after the prescaler had sampled it at
4.6 GHz, so a swallow landed in the wrong cycle. The decode now looks one
state ahead and is registered in a TSPC flip-flop with an embedded NAND,
which raised the highest count frequency at tt from 4.52 to 5.33 GHz.

**No operating point.** The self-biased clock buffers sit at mid-rail at DC,
so the TSPC rings have no operating point, and the bias block needs about
40 ns to start from zero. The bench finds the operating point of the bias
block and the buffers alone and starts the transient from it.

**Bias not settled in the divider bench.** The bench first started every
transient with uic, and the kit transistors' internal nodes cannot take an
initial condition, so they started at zero. The bias block then took about
100 ns to recover, and the CML current ran about 25 % low through the whole
count, which looked like a miscount at slow. ngspice now solves the starting
point with the bias and buffer nodes held at their rest values and every
prescaler and counter node at 0 V, and the tail current is flat to under 1 %.

**Bias line kicked by the tail.** The tail's gate-drain capacitance kicked the
shared bias line at the second harmonic, and the buffer's current sagged by up
to half over tens of ns at slow. A 10 k and 1 pF gate filter cut the sag to
about 15 %.

**Prescaler loop too slow at slow.** At ss the loop from the clock through y2,
q2 and q2b to x1 did not close in one input period, because q2 must rise
within the clock's high half and x1 settle within its low half, so the
prescaler divided by 5 with mc low. The devices on that loop were widened and
the first two clock stages made 6/12 um, which counted right to 4.36 GHz at
slow with a half-sine drive (12.5 % above the oscillator's top). Wider clock
drivers or flip-flops alone made it slower, because the clock's swing shrank.

**Clock duty follows the CML swing.** The self-biased clock inverters slice at
the mean of the AC-coupled waveform, so 25 % less tail current moved the
clock's high time from 55 to 61 % in the three-stage buffer. The prescaler
draws 1.4 to 2.3 mW against its 1.5 mW budget (divider bench, at the
oscillator's top), mostly crowbar current in the clock inverters.

**Divider margin with the core's own swing.** After the coil's retune the
bands sit 1.4 % higher at slow (top 3.929 against 3.876 GHz), and with the
half-sine drive the margin at slow fell to 10 % (the search steps by 2.5 %
of the top). Driven by the tank's own
waveform (drain peak 0.777 V, fundamental 0.375 V a side) the prescaler and
counters count right only 5 % above the top at slow, against the 10 % that
row divider_margin asks. The CML buffer is not the limit. At 4.322 GHz the
prescaler divides by 6 in place of 4 while its clock is still rail to rail
(0 to 1.11 V) and the CML output swings 0.465 to 1.056 V. The falling output
of the shift flip-flop (q2) does not complete within the clock's high half
through its two series 1.5 um NMOS, floats near 0.5 V through the low half,
and the modulus flip-flop then samples its old state. Those devices are kept
at half of stage 2 against the output glitch. Widening them with stage 2, the
precharge PMOS, the stage-1 PMOS, q2's pull-up and its inverter, in five steps
up to twice the present widths, moved the slow edge from one node of the loop
to the next and shrank the clock's swing to 0.02 to 1.05 V, and every step
still miscounted at 1.1 and 1.15 times the top. With the clock inverters also
widened, the clock swung only 0.38 to 1.17 V and no div edge came (single
trials on copies of c1c35b6). The clock's swing was the limit after all: the
three-stage buffer's clock fell to 0.06 to 1.03 V at 4.14 GHz at slow, and
the four-stage buffer of the next note keeps it at -0.04 to 1.20 V at
4.23 GHz. The divider now counts right 10.0 % above the top at slow, on the
bench's 2.5 % search grid. At 4.23 GHz it still miscounts with S held at 1,
so the modulus loop sets the limit now.

**Clock lost at ss, -40 C and 1.14 V.** At that crossing the divider
miscounted over the whole output range (range_misses 21 of 21 at 3.50, 3.60
and 3.675 GHz, divider bench with the tank's own drive). The three-stage
clock buffer (self-biased 6/12, then 6/12 and 10/20) gave ck2 only 0.11 to
0.83 V, and clk was high for 65 to 69 % of each period, so the flip-flops
skipped edges. Only the first stage is self-biased. A later stage that does
not reach both rails moves the mean of its output, and the next stage slices
it off centre. A 20 % change of the later PMOS widths moved the duty from
0.67 to 0.34, so no ratio of that chain holds at every corner. Three other
fixes were tried on the bench's decks and dropped. Cross-coupled latches
between the twin chains held their state against the weak drive or could not
correct a shift common to both chains. AC coupling and self-bias of each
later stage lost swing at every coupling. A servo from the clock's mean back
to the first stage's input rang at 0.35 to 1 GHz with no input, unless its
filter was slower than about 300 ns. The buffer now has four stages behind a
150 fF cap. The self-biased 8/16 first stage drives only a 3/6 stage and
swings close to both rails at the slow corners, and every later stage takes
a fan-out of 2 or less. The divider counts right to 4.21 GHz at that
crossing, and over the output range at every corner. With every later PMOS
20 % wider or narrower it still counted right to 3.95 GHz at slow (S 0,
study decks). Its input is now 44 fF a side at 3.6 GHz and tt, against
23 fF before.

**Div edge taken a period early.** The divider bench's report line of the
delay from the tank's edge to the div edge read 607 ps before the trials
were steered and 463 ps after, because the buffered clock crosses within 0.3 ps of the tank's
zero crossing and the edge chain took the tank edge a period earlier in four
of the seven cycles. The tank edge may now lie up to a quarter period after
the clock edge, and the line reads 354 ps at tt and 234 ps at fast.

1.21 Window comparator and frequency counter
--------------------------------------------

**Deck parameter named like a kit device.** A vtwin bench parameter called
rhigh stopped ngspice with "Undefined parameter [rhigh]" in the sweep's PWL
source, because rhigh is also a kit resistor. The parameters are now named
frac_low and frac_high.

**Counter bench far over its CPU budget.** With the oscillator, prescaler,
counters and counter all on transistors, a nanosecond costs about 6 CPU
seconds at tt, so a first 16-cycle count window ran for over 15 minutes in
its first case alone. The bench counts over one reference cycle (about 7
counts) with capacitor estimates for the count and div loads. The 128-cycle
window of band search stays unsimulated (fcounter_window).

**Count read too early.** Read 2.5 ns after the window closed, count bit 0 sat
at 0.39 V, because the count gate shuts up to two prescaler cycles after the
window and the ripple follows. The count is now read 5 ns after the window.

**Retiming clocked in lock.** The three retiming flip-flops ran on the
prescaler output all the time and drew 57 to 240 uW with the window closed.
The input is now gated by the window and its retimed copies, which stops every
clock once the last of them has fallen.

**One count too many after the clock gate.** With a plain NAND as that gate,
every case at fast counted 8 against 7.08 to 7.38 expected. A window that
rises while the prescaler output is high passes at once as a clock edge, so
the first flip-flop samples the window one extra time. The kit clock gate
(sg13g2_lgcp_1), which latches its enable while its clock is high, now takes
the place of the NAND, and every case at fast counts 7. Its own clock
inverters still follow the prescaler output, so 8 to 55 uW remain with the
window closed over the three corners.

**Counter bench on a coarser step.** At 25 points an oscillator cycle in place
of 40, the fcounter bench stopped at tt on "timestep too small" at 1.99 ns in
its high case, as the tank started, and its channel frequency moved from
3.6102 to 3.6055 GHz. The bench keeps 40 points.

**Comparator bench stops under the ladder fault.** With the planted ladder
fault (a resistor drawn 284.9 um in place of 248.9 um) the vtwin bench stopped
on "timestep too small" at ff and 105 C, at about 191 us, as the high flag
switched with its threshold near 0.83 V and the regenerative stage kicked the
13.4 k source node. 1 Tohm shunts on every node let that run finish but not
the same fault at ss and 105 C. The bench now integrates with trap in place of
Gear. The patched copy of 4b61ae1 then ran at all three corners and both
temperature ends (worst thresholds 21.4 to 25.8 mV against 10 mV), and the
clean bench read the same thresholds as with Gear (worst 7.32 mV at ss and
-40 C, as in the whole sign-off run of 3ce889c).

**Expected count from the mean ratio.** The whole sign-off run of f8a1609
gave a count error of 1.052 at fast, and the stored waveforms showed that the
counter read every prescaler edge inside its window. The bench's expected
count was wrong: it scaled the oscillator's cycles by the mean ratio (7/29 at
S 1), while a one-cycle window holds a whole number of 4 and 5 cycles and,
here, the divider's first, partial cycle after the release. The fast case
held 6.80 prescaler cycles against 7.05 from the mean. At slow the bench
also started the prescaler's self-biased input nodes at 0 V, so the
prescaler made no edge until 0.7 ns after the window opened. The expected
count is now built from the prescaler's own cycles, each measured in
oscillator cycles, with a share at each window edge, and those nodes start at
their operating point. The worst errors are 0.181, 0.500 and 0.357 counts at
tt, slow and fast (``signoff sim`` of the fcounter bench on 00a7ef0).

1.22 Loop
---------

**Loop polarity.** The oscillator's frequency falls as vtune rises (Kvco -74
to -173 MHz/V), so the usual wiring of detector to pump would close a positive
feedback loop. The synthesizer drives the pump's sink from the detector's up
request and its source from dn.

**No operating point with the dividers.** The TSPC prescaler and counters have
no DC operating point. Rest points are found with empty stand-in cells in
their place, and the transients start from them with uic.

**Slow drift of the oscillator.** The gate bias, the gates and the varactor's
common node are biased through resistors that carry no DC current, and they
settle with time constants of 40 to 250 ns after the oscillator starts, so a
200 ns warm-up still drifted by about 18 ppm a ns. An exponential fit that
carried each node to its end left a few hundred ppm. Every warm-up snapshot
now moves those nodes to the rest value of the gate bias or to vtune, and the
bank nodes of open switches to the mean of their tank node. A restart still
leaves them 0.5 to 1.8 mV off in the first nanoseconds, which short restarts
measure and correct until the miss is under 0.05 mV.

**Behavioural divider edge between steps.** With 200 ps steps and the default
charge tolerance, the behavioural divider edge was timed only to about
+/-100 ps. A 100 fF load on that ideal source holds it, and the settling error
is read from the behavioural phase, because solver noise on the edges is
about 3 ps.

**Settling run did not settle with the pump on the filter's node.** Once the pump's output and the
filter's input became one node, the settling run at tt ended 5.4 ps from its
excess phase and never stayed within 1 ps for 20 cycles in 2 us. At a 200 ps
maximum step the delayed reference edge came with a period spread of 1.77 ps
rms from the solver alone (50 ps gave the same), and the detector turned that
into pump charge. At 20 ps the spread is 0.10 ps rms, and the run at tt
settles in 1.50 us with its edges 0.02 ps from the excess phase.

**Late first DTC edges.** The first edges out of the operating point come 40
to 70 ps late, so both ten-cycle runs place the reference on a later edge
pair.

**Default time-step limit.** A transient without a maximum step takes a
fiftieth of the run, which gave an oscillator at 3.40 GHz instead of
3.60 GHz. Every loop run sets its maximum step.

**Static phase offset moved with the integration method.** The settling run
ended 34 ps from zero phase error at tt with trap and -56 ps with gear, at its
200 ps maximum step, and both ten-cycle runs were placed from that offset.
The static offset is now the zero of the pump's net charge in one cycle of
the whole transistor deck at its 5 ps step, found from the line through two
start runs at different errors. The settling run's end is printed apart, as
settle_final_ps.

**Trap rang on static nodes.** The settling run stopped with "timestep too
small" on the outputs of the static logic buffers after the filter gained its
two extra preset switches. The settling run has no resonator, so it runs with
gear, and every other loop run is repeated once with gear if trap stops so.
At fast, gear in turn stopped on the PFD's hold gate in the settling run's
first placement run, which is open.

**Ten-cycle start off frequency.** The oscillator of the ten-cycle run at
N 28.5 ran 1807 ppm off the channel after its restart, and vtune fell 35 mV in
the first 20 ns. The operating point of the whole deck, with div held high
from the snapshot, left the detector's dn flip-flop set, so the pump sank
35 uA for the 7 ns before the first edge pair (200 fC). The snapshot, taken
at a tank zero crossing, lost the coil's current, so the tank rebuilt its
amplitude. A restart with uic, tried as the cure, starts the kit models'
internal nodes at zero, and the varactor then drew 157 fC from vtune. The
restart now solves an operating point in which both detector flip-flops are
held cleared and a and b are held where the DC drop of each coil half equals
its inductor current in the snapshot, while the tank capacitors keep their
own plate voltages. The snapshot is taken where the coil's inductive voltage
is smallest, and the varactor's common node moves with a and b so that its
charge stays.

**Register outputs zero at the operating point.** d_cosim's outputs are zero
at the operating point and reach their register values about 80 ps into the
run, which opened bit 3 of the bank under the running tank and moved the
phase by about 24 ps. The registers that hold still through the ten cycles
(band, icp, trim, preset) now reach the synthesizer from static levels
through kit buffers, and the modulator's swallow count and DTC code come
through d_cosim.

**Frequency depends on the time step.** With trap, the oscillator's frequency
in ngspice rises as the time step shrinks, by about 1000 ppm from a 5 ps step
to 1 ps at 3.56 GHz. The whole deck takes steps of about 1.8 ps on its edges,
so at the same vtune it ran 540 ppm above the oscillator's own deck at 5 ps.
vtune is therefore set by a secant on the whole deck's own start runs. The
vco bench reads its tank at a 5 ps step, so its frequencies lie about 0.1 %
low, and its range and overlap figures carry that.

**Truncation limit of 7 moved the figures.** ngspice cuts the truncation
limit from 7 to 1 in any deck that holds an XSPICE device, and the
modulator's bridges and d_cosim are such devices. With ``set xtrtol=7`` in the
whole-deck runs (944667c) the bench took 1899 CPU-seconds against 3102, but
the oscillator ran about 710 ppm slower at the same vtune, the loop locked
14.6 mV lower, and static_offset_ps moved from -34.01 to -36.65 ps,
split_worst_ps from 2.89 to 2.32 ps and start_ppm from 9.87 to 8.39 ppm, while
counts, pump signs and lock_misses held. The limit stays at 1, and the bench
fails a whole-deck run whose log does not report it.

**Start read over the counted cycle.** The start runs read the
oscillator's frequency from 3 ns to their end, while start_ppm is read over
the first counted cycle, and the oscillator still drifts by about 10 ppm
between the two (-0.1 against -9.9 ppm at tt). At fast that let the first
make lock-corners attempt start 12.9 ppm off the channel (section 2). The
start runs now go on to the end of that cycle and read it there, and at tt
(37877a7) the split run then started 0.5 ppm off and the sign run 5.4 ppm.

**Settling run not stopped early.** The settling run's error still drifts by
about 2.5 ps a microsecond at its end (-38.27 ps at 1.6 us and -39.20 ps at
1.97 us at tt), and settle_us is taken against the mean of the last 20
cycles, so the run's length moves it (1.274 us cut at 1.7 us, 1.482 us at
1.95 us and 1.530 us over 2 us). The figure is therefore not the settling
time, and the case is open (settle_drift, design review, finding 21).

**Gate bias collapsed under uic.** The new gate bias holds vbias on 294 pF
of NMOS gate. The first warm-up run started with uic, which starts the kit
models' internal nodes at zero, and vbias fell to 0.32 V, so the tank never
started (no divider edge in the run). The first run now starts from the
operating point with the tank's kick held by .ic and the prescaler and
counter nodes held at 0, and vbias sits at 0.7995 V at tt.

**Channel levels taken at rest.** The slices' channel nodes were first
carried to the levels of their ladder taps at the rest point, up to 4 mV off,
because the core rail sags by about 0.5 ohm times the 8 mA that the running
core draws. The first snapshot and the calibration now aim each channel at
the running mean of its own tap.

**Fast channels in the restart's correction.** The channels of the slices
forget their start within about 1 ns, so the restart's correction of them
changes nothing, and in the loop bench at tt (febb568) one channel stayed
1.1 mV off its tap and the varactor's common node 0.3 mV after six restarts,
against the 0.05 mV aim. The lock checks were met. Leaving the fast channels
out of the correction is the next step.

**Start runs placed from runs still moving.** In the same run the first start
run was 517 ppm off the channel, and the zero of net pump charge came from
runs whose frequency was still moving, so the start runs ended 10.63 ps off
it and the ten-cycle runs were placed afresh. The checks were met. Taking the
zero only from runs within 5 ppm of the channel is the next step.

1.23 Loop gain and acquisition
------------------------------

**Bandwidth followed R1.** The model put the bandwidth at 1.15 to 1.35 MHz at
slow and 0.84 to 0.95 MHz at fast (model bench on f014fcf), because the pump
current came from the fixed ibias while R1 (rppd) is 23.86 k at tt, 26.65 k at
slow and 21.28 k at fast. The pump's reference is now vref across an rppd of
R1's size, and Icp x R1 holds within 1.0 % over the corners (cp bench, pump
work at 520c4dd). With the six-bit pump (18.6 to 111 uA, 6:1, steps of at most
4.5 %) and one-count errors of each Kvco count, the model gives 0.86 to 1.15,
0.87 to 1.26 and 0.79 to 1.10 MHz at tt, slow and fast (37944ea), and the
bandwidth row is met. The loop gain itself still spreads 0.79 to 1.25 of its
target, mostly from the one-count errors (about 4.5 % a count).

**Reference amplifier offset and margin.** The first V/R amplifier had a gain
of about 37 with 2u loads, and its two output nodes sit up to 0.16 V apart
over the corners, so the reference ran 1.8 % high at fast. 32u/4u input
devices and 2u/8u loads bring it within -0.6 to +0.5 %, and 4 pF from pg to
vdd restores 64 to 73 deg of margin against the pole the long loads added.

**Range ratio short.** The reference cascode left saturation at the low range,
where ng is only 0.26 V, and the range ratio came 1 % short of 40/16. XR0 now
drops 0.24 V in place of 0.3 V.

**cp mismatch sample without an operating point.** Sample 7 at tt found no
operating point in the first window sweep until the bench took gmin stepping
at once (noopiter); with the PFD's release flip-flops in the bench some samples
still reach the transient's operating point only through source stepping and
the transient ramp, which takes minutes. The whole sign-off run of f8a1609
lost samples 4 and 7. The second detector's enable was tied to vdd, which
left its two release flip-flops with no DC state; it is now low at the
operating point and rises before the first ref edge, as pump_enable does.
Nine samples then gave values, but sample 6 still found no operating point
in the window sweeps at code 63 (cp bench at tt on 4fceefc), and in the whole
sign-off run of 3f5ebca the nominal run at fast lost its operating point in
the icp code sweep, so the enable is tied to vdd again. Breaking the
reference loop at pg shows a single crossing, and a deck with one pump
converged for 40 of 40 seeds, so the three-pump deck's Newton path is at
fault rather than a second state of the loop. A tail with its own resistor
in place of the ibias mirror moved the failure to samples 6 and 9 and was
not kept.

**Preset settling.** The 3 k preset into C1 needed 1.2 us for the Kvco
count's level. A 1.0 k rsil chain with decoded tap switches onto one bus and a
single transmission gate onto C1 gives 16 levels from 0.333 to 0.625 of vdd
that settle from any code to any code within 281 ns at every corner and
temperature end (filter bench at each corner, preset work at 40bd196). vtune
first trailed C1 by about 50 ns through R1 into C2 and R3 into C3 and the
varactor, so two small gates bypass R1 and R3 during the preset. The chain is
left on (0.8 to 1.8 mA): with it off the bus falls to 0 V and the output
NMOS leaked 73 nA onto C1 at fast and 105 C. Only one gate faces C1, since
each PMOS drain junction leaks about 16 pA a um at 105 C. The rsil end
resistance does not scale with the sheet, so the chain is 8u wide (0.75 mV of
level error at slow against 1.44 mV at 4u).

**Release on ref_d.** The loop used to close with the divider's free phase.
Two kit flip-flops in the PFD, clocked by ref_d and cleared by pump_enable,
now give run, which enables the detector and releases the counters; a single
NOR from ref_d holds the prescaler in the low half of ref_d before the
release, and the frozen divider's first cycle counts N - 1 to take out one
oscillator period. The first hold path (a NAND3 and an inverter) took 234 ps
at slow and left 404 ps of release error; the NOR takes 31 to 63 ps. The
counters' mc is now formed from the register and the held state, since the
first swallow of the released cycle would otherwise come from a register one
modulator step old. The error is -211, +187 and -309 ps at tt, slow and fast
(divider bench, 6e37d9f): the hold-to-div latency runs 264 ps at fast to
531 ps at slow, so the fast corner misses the 270 ps row. The two flip-flops
release one reference period later than the logic and the model assume.

**Sampler bench start.** .ic lines on the release flip-flops left two
mismatch samples without an operating point. The bench now holds the PFD's
enable low at the operating point, and two start pulses on ref raise run
before the place cycle. A 0.3 ns pulse vanished in the refbuf and DTC, which
stretch a pulse by about 0.6 ns, so the first is 0.8 ns wide. With the
counters held until run rises, the first div edge comes 1.67 ns ahead of the
place cycle's ref edge, so cycle 1 is now paired with the next div edge.

**Sequence.** The logic now keeps each band's two Kvco counts until reset,
presets vtune to the code nearest the lock point before acquisition, and
starts the modulator on the falling clk_ref edge that raises pump_enable, half
a period ahead of the ref_d edge that samples it, since a rising-edge
pump_enable could be caught by either of two ref_d edges. A restart without
START spends one cycle clearing the counter, so that a count in flight cannot
reach the next search, and every search step waits for the preset.

**Lock time.** From reset the loop is released at 10.8 us (START 1.0, search
4.5, count 5.0, preset 0.4 us), and the model then reaches 1 ppm between 13.2
and 24.7 us at tt, but N 28.996 at tt and three channels at slow do not within
40 us (37944ea). Two causes dominate. The DTC gain starts at its reset value
(30720) while the corner needs about 18000 at slow and 47000 at fast, and the
LMS's walk after lock moves the mean DTC delay for tens of microseconds;
started from the measured step the worst channel takes 20.1, 22.3 and 18.4 us.
The lock-point preset is often one code (23 mV, about 800 ppm) off, and that
offset on C1 decays with R1 C1; a 500-cycle gear of R1 / 2.5 with the pump's
high range, together with the started gain, gives 22.2, 16.3 and 14.0 us. A
gear of the pump alone gave nothing, since the tail's time constant is R1 C1
whatever Icp is. The logic bench's write to an adjacent band (plant at tt)
locked in 15.5 us with the placeholder pump law and preset resistance, and
not within 20 us with the measured ones (e6743fc).

**Ten cycles at tt.** With the released counters and the six-bit pump the
N 28.5 run's cycles of 29 sit about 1.5 ps later than those of 28, and the
worst error is 3.58 ps against three DTC steps of 3.573 ps (loop bench at tt,
e6743fc), against 1.81 ps before. The swallow cycle's div delay after the
change of mc is the first suspect. On 68a14f0, with the far arbiter's load on
ref_d and div and no change to the counters, the worst split is 1.59 ps and
every check is met (loop bench at tt); which change moved it was not
isolated.

**Start pulses lost at slow.** In the whole sign-off run of f8a1609 the model
bench stopped at slow in its sampler run: the first start pulse (0.2 ns, 0.8 ns
wide) never reached ref_d, whose rise and fall lag the source by about 1.3 and
2.0 ns there, so only two ref edges came before the place cycle. The pulses now
start at 0.8 and 3.1 ns, 1.0 ns wide each. With them the start passes at slow,
but cycle 1 then finds no pulse within 1 ns of its div edge at 13.2 ns, so the
cycle placement after the release still fails at slow. The same run lost cp
mismatch samples 4 and 7 at tt, whose transient found no operating point, and
read the frequency count 1.052 counts off at fast.
The divider clock of the sampler bench started only three clock edges before
cycle 0, so the divider gave its first div edge just after run rose; at slow
the detector was still held and missed it, and the place cycle's up pulse
swallowed cycle 1's. The clock now starts at 0.394 ns, the counters are
settled before run rises, the place cycle comes one period after the second
start pulse (shaped as a 4 ns cycle, since the reference path remembers the
pulse before it), and the bench fails if the detector has not paired the
place cycle's edges. Cycle 1 lands within 0.4 ps of its target at every
corner (sampler bench by hand on b8c0389), and the model bench runs at slow
again.

1.24 Lock detection and calibration
-----------------------------------

**Lock resting on noise.** With a balance-trim step of 2.2 to 3.6 ps the
sign-change rule of the lock detector never asserted where the balance lay
between two codes unless the reference jitter was large. Lock is now taken
from the trim code holding within one code over four trim blocks, with no run
of 128 signs and vtune inside the window. The logic bench's cases with the
balance half a trim step off at N 28.0 lock with 0.2 and 0.45 ps of reference
jitter (4397 and 4333 cycles, plant at tt, logic bench on e4eb509).

**Return from the start-up fraction.** Calibrating a near-integer channel
after lock and then stepping the fraction back by 1/32 gave a 3.9 MHz step
and about 245 to 290 ps of phase error with a 2.3 us tail: the far flag held
for about 4 us, and the trim chased the tail 10 to 11 codes and walked back.
Near-integer channels now acquire on the start-up fraction, preset for it,
and return in a state of their own that ignores the far flag, and the trim
does not step in a block where the far flag was seen.

**Calibration fraction on the trim block.** With the start-up fraction 1/64
away the residue repeats every 64 cycles, the length of a trim block, and the
gain wandered by 0.7 %. The offset is 1/32.

**Gain found at another N.** The gain counts DTC codes per oscillator period,
so the gain found 1/32 away is about 0.1 % off on return. It is rescaled once
on the return.

**Plain LMS too slow at the corners.** The DTC needs a gain about 40 % below
its reset value at slow and 55 % above it at fast, and 2048 plain sign-sign
steps brought it only to 36000 of about 47800 at fast, where the model's spur
read -11.7 dBc. Each coefficient's step is now geared by a factor of 1 to 16,
doubled after a 64-update block whose net moves reach 24 and halved after any
other, and the LMS adapts from the trim's start on every channel. In the
logic bench the near-integer gain ends within 0.11 % from 10 % high or low
and from 35.5 % low over plant seeds 1 to 3 (e4eb509); 1024 calibration
cycles left 0.47 % on seed 1, so the calibration keeps 1536.

**Model departures from the logic.** The model held the DTC code's offset at
its reset-gain value while the logic moves it with the gain, which made the
mean DTC delay walk with the LMS. It now follows the logic. A model test of
the bow raising the spur passed only because its tone at N 28.25 lay beyond
the filter; it runs at N 28.008 with the gain held.

**Far arbiter offset.** Thirteen always-on trim units on the far arbiter's
ref side gave 47.5 ps at tt and 64.3 ps at slow, not the 35 ps that the trim
bench's 2.71 ps a code predicts, because one unit moves the latch's decision
by about 3.8 ps at tt. Ten units give 37.9 ps at tt, 51.4 ps at slow and
29.4 ps at fast (sampler bench on e7ddc50). Over the 10 mismatch samples at
tt it spans 19.7 to 48.9 ps, and sample 10 misses the 20 ps floor. The far
arbiter's load moved the sampler's decision point by 2.6 ps at slow, and the
model's spur there from -41.4 to -39.5 dBc with the former calibration
sequence (model bench at slow on the far arbiter's work, e7ddc50).

**Test bench crash.** Icarus stopped with a segmentation fault on a queue
passed to a task in the lock detector's testbench. The codes are passed as a
string and read with $sscanf.

2. Recorded runs of make targets
================================

Each entry gives every recorded attempt of the target. The runs are of the
schematic.

**make fault-slip** (the loop bench at tt on a copy with the planted DTC-code
slip). The first two attempts gave no figures. The run of ee66a78 stopped when
its ten-cycle run at N 28.5 reached the 1800 s time-out of one ngspice run,
and the run of 282b831 reached the bench's 120-minute limit, because both
shared the machine with a whole CI run, the second at the lowest priority.
The third attempt, on the working copy that followed 3c7da00, finished in 51
minutes and caught the fault with lock_misses 39 (row lock_tt missed). At
N 28.5 every cycle that takes the swallow count (29) met its DTC code one
cycle early, and its error lay 266 to 278 ps (about one oscillator period)
below the static offset. The cycles counted 28 drifted up to 10.6 ps above it
as the loop pulled, so 7 of 10 cycles fell outside 3 DTC steps. The
modulator's log was off the reference model in 32 steps, and the first
counted cycle was 24.7 ppm off the channel (row lock_start missed). Counts and
pump signs stayed right, because the slip moves the reference edge, not the
count.

**make lock-corners** (the loop bench's ten-cycle runs at slow and fast, each
corner alone with ``signoff sim``). The first attempt at each corner was made
on the working copy of d549e1b while other benches shared the machine. The
fast corner was run again on 37877a7, after the start runs moved to the first
counted cycle (section 1.22), with about five other ngspice runs on the
machine. The attempts are listed below. The error column gives the largest
distance of the detector's error at N 28.5 from the static offset.

.. list-table::
   :header-rows: 1

   * - Attempt
     - lock_misses
     - Error at N 28.5 (static offset, 3 DTC steps)
     - First counted cycle off the channel
     - Power
     - CPU time
   * - slow, d549e1b
     - 0
     - 4.57 ps (-53.6 ps, 5.87 ps)
     - 7.7 ppm
     - 11.4 mW
     - about 94 min (ten-cycle runs 37 min)
   * - fast, d549e1b
     - 2
     - 2.61 and 2.46 ps (-26.2 ps, 2.27 ps)
     - 12.9 ppm
     - not recorded
     - about 128 min (ten-cycle runs 67 min)
   * - fast, 37877a7
     - 0
     - 1.29 ps (-25.48 ps, 2.27 ps)
     - 2.7 ppm (3.9 ppm started 20 ps off)
     - 17.05 mW
     - 3028 s (ten-cycle runs 1389 s)

Every attempt counted its 20 cycles right and gave no wrong-sign charge in
10. At slow the third start run had ended 10.1 ppm off although the first
counted cycle was 7.7 ppm off, which is why a fourth start run is now allowed.
In the first attempt at fast the errors crept up by about 0.3 ps a cycle from
the start, while the last start run had read 2.9 ppm over its own window. The
second attempt at fast needed three start runs and gave settle_us 1.7216 us.
At slow only the settling run was made on the later version (CI
configuration, ``signoff sim`` on 7614224), with settle_us 1.1222 us in 848
CPU-seconds.

**make crossings** (each block's shortest bench once at ss, -40 C, 1.14 V and
at ff, 105 C, 1.14 V, no mismatch samples). The first run, on the working copy
of 3ce889c, found three blocks that stop working or miss a row at ss and
-40 C:

- The divider, driven by the tank's own waveform (drain peak 0.80 V), counts
  wrong already at the oscillator's top (margin -10 % against 10 %).
- The frequency counter is 2.18 counts off against 1 over its one-cycle
  window.
- The bands overlap between the window thresholds by 2.45 MHz against 3.9,
  as at the slow corner's own -40 C point.

At ff, 105 C and 1.14 V the dtc bench stopped on its own resolution check,
because its delays moved 0.085 ps between the sweep's time step and a 1 ps
step cap against the 0.05 ps it allows, so it printed no DTC figure there.
Every other row judged at that crossing was met.

The second run, on ff2a636 (four-slice core and four-stage prescaler clock
buffer), met every row judged at ss, -40 C and 1.14 V but the pump's. The
divider counts right 12.5 % above the top there and over the whole output
range, the frequency counter is 0.45 counts off, and the bands overlap
between the window thresholds by 9.0 MHz. The cp bench found no operating
point at that crossing, so the pump's rows have no value there. At ff,
105 C and 1.14 V the dtc bench again stopped on its resolution check, and
every other judged row was met. Both stand in the pending list under
crossings.

3. Bench run times
==================

The table gives the latest recorded CPU time of each bench on this machine
and what sets it. Other runs shared the machine in most of these, so the
times are a guide only.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - CPU time
     - Set by
   * - loop
     - tt, 68a14f0
     - 4062 s (settling run 1453, ten-cycle runs 1416, start runs 854,
       warm-up 250, fits 90)
     - The XSPICE devices force a truncation limit of 1, so the whole deck
       takes about 148 points an oscillator period. The settling run holds its
       20 ps maximum step. Device evaluation is 83 to 85 % of the time.
   * - loop
     - fast, 37877a7
     - 3028 s
     - As at tt.
   * - dtc
     - slow and fast, 8fca92f, four parts
     - Sweep, order and fine reruns 858, 18 and 126 s at slow, 959, 21 and
       112 s at fast
     - About 615 accepted points a reference cycle, a quarter more rejected
       and three Newton iterations a point. Device loading is 82 to 88 % of
       the time, and the loads and code buffers are 78 of the 142 kit
       transistors.
   * - sampler
     - tt, ae7dfe9, one mismatch sample
     - 216 to 330 s
     - 14 to 18 cycles after the place cycle, about 13 s each. The
       prescaler-rate clock's 14 edges a cycle and the counters' settling set
       about 85 % of the time points.
   * - vco
     - tt, slow and fast, e603ee7
     - 343 to 398 s a temperature
     - 132 to 166 chained runs for the 80 points of a temperature, 16 of
       them the local Kvco points of bands 0 and 15. The slices' channel
       nodes lengthen the chained start.
   * - vco_noise
     - tt, f014fcf
     - 266 s
     - The settled starts, the four runs of one device's gate source, and
       the unkicked and kicked runs, 154 s in band 0 and 112 s in band 15.
   * - divider
     - tt, slow and fast, cost3 branch
     - 93, 71 and 106 s
     - The step cap of 20 points an input cycle, one steered run a trial.
   * - fcounter
     - tt, slow and fast, 00a7ef0
     - 173, 114 and 220 s
     - The truncation error, with a median step of 3.8 ps against a 6.9 ps
       cap.
   * - model
     - tt and fast, 9dbadb1
     - 363 and 468 s
     - The sampler run (218 and 309 s), the tank points (93 s), the pump
       over 64 codes (13 to 18 s), the DTC codes (16 s) and the model's own
       Python (16 to 18 s), which holds the lock runs and one study.
   * - sampler
     - tt, e7ddc50, ten mismatch samples and the nominal run
     - 359 to 484 s a run, 79.4 minutes in all
     - The far arbiter's threshold search adds cycles to each run, and the
       deck carries the far arbiter. Slow and fast without mismatch took
       12.4 minutes together.
   * - cp
     - tt, 4fceefc, ten mismatch samples and the nominal run
     - 31.0 minutes in all, about 2.2 minutes a run
     - Sample 6 takes about 7.4 minutes in its failing operating points,
       through source stepping and the transient ramp.

Several cuts were taken. The DTC sweep runs in four parts (section 1.18),
which brought the bench at slow from 52 minutes of wall time (to the end of
its order rerun) to 15.9 minutes.
The sampler bench steers one transient a sample (section 1.12), which took a
nominal run of the old cell from 43 cycles and 1390 s to 19 cycles and 776 s,
and the imbalance search took two samples from 276 and 274 s to 233 and
200 s. The sampler bench still runs at tt alone, with its 10 mismatch
samples, and the aim of about 3 CPU-minutes a sample under the whole sign-off
run's load is not met. The vco bench's chained reads (section 1.8) take
12.3 minutes for three temperatures at tt, against 9.4 minutes a temperature
for the probe reads. Each divider trial is one steered run at 20 points an
input cycle, which moved the div edges by 1.2 ps and took the bench from 202
to 93 s at tt. The loop bench's last start run runs on into the ten-cycle run
and saves one start run (155 s at tt), but the start read over the counted
cycle makes each start run about 20 % longer, so the bench went from 3102 to
3263 s. The model bench's Python went from 32.6 to 14.4 s once the tank curve
was read in plain floats, and the filter's step from 320 to 65 us a cycle once
it left NumPy. The model bench's limit is 60 minutes, because its sampler run
took it past 30 minutes at fast under the whole sign-off run's load.

Several cuts were tried and not kept, because they moved the figures more
than a cut may. In the loop bench these were a truncation limit of 7
(section 1.22) and a sampler cut down to its input buffers and trim banks,
which took 29 % off the settling run at tt but moved settle_us at fast from
1.6016 to 1.7696 us. A 200 ps maximum step with trtol 1 took 23 % more CPU
over the settling run's first 0.3 us and spread the delayed reference's
period by 0.42 ps rms. The dtc bench's looser and changing limits are in
section 1.18. In the sampler bench chgtol 1e-17 saved 10 % and moved skews by
0.1 ps, reltol 2e-3 saved 16 % and moved pulse widths by 0.9 ps, abstol 1e-9
saved 8 % and moved widths by 0.6 ps, and gear took 38 % longer. In the
vco_noise bench 50 points a cycle in the kick runs took the bench to 97 s but
moved kick_linearity from 1.098 to 1.233 and the 1/f3 corner from 0.2066 to
0.2456 kHz. The fcounter bench's read and idle-power window stay where they
are, since the counter still draws 76 uW at 14 ns.
