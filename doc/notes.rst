=========================
assay-tank design notes
=========================

1. Design failures
==================

Each note gives a failure met while the blocks were designed, its cause and
its fix.

1.1 Logic and co-simulation
---------------------------

**Plusarg taken as a deck parameter.** A d_cosim ``sim_args`` entry of the
form ``+log=run.log`` stopped ngspice with "Undefined parameter", because
ngspice reads ``name=value`` there as a deck parameter. ngspice also lowercases
the vvp path. Only numeric plusargs are passed now, the log always goes to
``dsm.log`` in the run folder, and ``assay.cosim.netlist`` refuses a path with
capitals.

**Inline comment on an element line.** A wire-load capacitor written as
``Cw_net net vss 2f  * est. wire`` fails with "unknown parameter (*)". ngspice
takes ``*`` as a comment only at the start of a line, so inline comments use
``$``.

**$isunknown on a concatenation.** Icarus 13 returned 1 from ``$isunknown`` on
a concatenation of nets whose values were all known. The testbenches test for
unknown values with a reduction XOR instead.

**Bridge timing at a coarse step.** With a 20 ps maximum step the adc_bridge
logged clock edges up to about 3 ps late. S and the DTC code change half a
reference period away from the rising edges, so the modulator is not affected.

1.2 Output buffer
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
not reach 20 and 80 % of the rail at ss, because the self-biased stages sit near
threshold. The least rail that works is 1.05 V at ss and 105 C and 1.1 V at ss
and -40 C. This stays open for the buffer regulator, which must then meet the
supply sensitivity at the higher rail.

1.3 Oscillator
--------------

**Coil mutual subtracted.** Both halves of the coil were first written from
the tank node to the centre tap, so the coupling subtracted and the
differential mode saw L(1-k). The tank resonated near 9 GHz with a decaying
0.1 V swing. Half b is now written from the tap outwards, so the mutual adds.

**Varactor edge at the window's end.** With the varactor gates on the tank,
the inversion edge sat at the bottom of the 0.35 to 0.80 V window and the span
was only 11 to 29 MHz. The gates now sit at the vtune common node with the
channels on the tank, which centres the edge. Kvco is negative as a result:
the frequency falls as vtune rises, and the loop's pump polarity follows.

**Varactor channel loss.** At L = 0.5 um the varactor's channel resistance
stopped the oscillation at vtune 0.8 V. It is now 96 um by 0.25 um.

**No start at ss, -40 C and 1.14 V.** With a 96 um pair and a 0.438 V gate bias
the AC analysis gave a positive real part of the tank impedance (+764 ohm) and
the tank never started, and a 128 um pair took 97 ns. The pair is now 160 um
by 0.3 um with the gate bias at 0.48 V (0.456 V at 1.14 V), which starts in
16.8 ns there.

**Kick biased the frequency.** A 0.3 V initial kick moved the gate and bias DC
levels, which settle over tens of ns, so a 6 to 14 ns window read 7 to 9 MHz
off the 50 ns value. A 0.2 V kick reads within 1 to 3 MHz at tt and slow and
3 to 7 MHz at fast.

**Band gap at slow and -40 C.** Cold, the varactor span shrinks by about 25 %,
and the bank's LSB was 4 % under its binary weight, which left 1.8 % of
overlap into band 8. The varactor was widened from 84 to 96 um and the bank
trimmed (LSB +4 %, MSB -0.7 %), giving 19.3 % there. The case stays as a row
of the configuration (band overlap at both temperature ends).

**Time step at a crossing.** At ff, 105 C and 1.14 V band 0 stopped with
"timestep too small". The frequency run now retries once with reltol 1e-4.

**Swing short of hard Class-D.** The drains swing from 0 V to 0.78 to 0.94 V
over the corners, not to pi x vcore, and the core draws 4.5 to 6.7 mA against
the plan's 4 mA, mostly bias current that the cold slow start-up needs. The
common-mode to differential resonance ratio is 2.01 to 2.14 for the passive
tank and 2.39 to 2.52 with the pair biased. These stay open for the vco_noise
bench, which will show whether k or the pair's drive must change.

1.4 Phase detector and sampler
------------------------------

**Inline comments.** ngspice rejects a ``*`` comment after device parameters
("unknown parameter (*)"), so comments beside devices start with ``$``.

**Edges through coarse steps.** The default chgtol (1e-14 C) exceeds the
charge on femtofarad nodes, so the step control let edges through in 40 ps
steps and crossings moved 1 to 7 ps against a 2 ps maximum step. The sampler
bench sets chgtol to 1e-18, which agrees within 0.05 ps on skew and 0.3 ps on
delays and runs five times faster than a 2 ps maximum step.

**Unequal reset NAND.** The kit nand2_1 loads its two inputs unequally because
of its stack order, which put the PFD's balance point at -0.73 ps. The reset
NAND is now a symmetric two-stack gate of kit transistors (+0.04 ps).

**Short divider pulse.** A divider pulse ending during the reset widened dn by
up to 32 ps, because the kit flip-flop's reset-to-Q delay depends on the clock
falling mid-reset. Each clock is now the OR of its input and its own output
(kit or2_1), which holds dn within 1 ps for a divider high time of 0.7 to 4 ns.

**Complement timing.** The always-on transmission gate that times upb and dnb
against up and dn arrived 23 ps early at inverter size. It was swept to 0.33
and 1.08 um, which aligns the crossings within 0.3 ps at tt and 4.6 ps at slow.

**Balance point under mismatch.** Four mismatch samples at tt moved the PFD's
balance point by 7 to 20 ps, while the sampler stayed within 2 ps, so the gap
between them is 9.5 to 21 ps against the few ps the plan assumed. The cause is
the kit flip-flops' 0.42 um devices. Twenty ps of a 535 ps pulse is 3.7 % of
the pump charge, which lies inside the balance trim's range but adds to the
pump's own mismatch. A flip-flop of the project's own with larger devices, or a
shorter reset, is the next step, and the case stays open with the sampler's
mismatch run.

1.5 Charge pump, filter and bias
--------------------------------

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

**Open.** Equal 250 ps up and down pulses leave -0.46 fC net at tt (about
10 ps of static offset, nine trim steps), and at ff and 105 C the pump reads
9 % high (50.0 uA) with the bias block at 21.07 uA, cause not yet found.

1.6 Reference buffer and DTC
----------------------------

**Trip point moved with the ramp's slope.** A small inverter read the slow
ramp of the loaded node, so its trip point moved with the input slope and the
delay per code fell by about 20 % across the range. The restoring inverter is
now 2/4 um.

**Codes changed while the loaded node was high.** Plates switched off while
the node was high were then pushed below ground, and their switches conducted
backwards, which gave a history-dependent error near +1 ps at the carries. The
falling edge of the loaded node is now the measured one, its pull-up waits for
a delayed copy of the input, and a reset grounds every floating plate between
the output edge and the pull-up.

**Pull-up not settled.** A 6 um pull-up left the loaded node 25 mV short at
high codes, which cost 0.3 to 0.8 ps. It is now 24 um.

**Large bits' gates lifted.** The 1 V swing of the plates lifted the gates of
the off switches of the large bits through the kit buffers' output
resistance, adding about 1 ps at the carries. Local drivers for bits 5 to 8 now
hold those gates.

**Simulation cost.** The kit's transistor model costs about 1.9 ms a Newton
iteration, and the sweep of all 512 codes at reltol 1e-5, trtol 0.5 and a
100 ps step cap took 54 CPU minutes at tt. About half of its time points fall
after the falling reference edge, where the pull-up, the plate reset and the
flip-flop's master latch switch, and ngspice holds one truncation limit for the
whole run. The code bits' breakpoints cost nothing measurable, and a 1 ns step
cap saves only a few percent. Most of the former resolution figure came from
reading the output edge on a straight line between time points, which placed
it 0.014 ps late on average. Crossings are now read on a monotone cubic
through the samples. Newton's iterations stop at the default reltol of 1e-3,
and trtol 0.01 holds reltol x trtol at twice its former value, which brings
the sweep to 40 CPU minutes at tt and 41 to 42 at slow and fast. Codes 0 to
15, 248 to 263 and 496 to 511 then lie within 0.023 ps of a run with a 1 ps
step cap at tt, and codes 0 to 15 within 0.049 ps at slow, where the former
bench was 0.057 ps off. A limit twice as loose saves another quarter of the
time but puts the low codes 0.06 ps late at tt. The bench's own resolution
check reruns codes 254 to 256 only, so it does not cover the low codes, which
are the worst at tt and slow.

1.7 CML buffer, prescaler and counters
--------------------------------------

**CML levels into TSPC.** Clocked straight from the CML levels (0.4 to
1.17 V), the TSPC stages were half on through each edge, the precharge nodes
never reached the rail, and the prescaler divided by 8 or 9 at 3.6 GHz.
AC-coupled self-biased inverters (three stages) inside the prescaler now give
rail-to-rail clock edges, with a twin on inn to balance the load.

**Output glitch of the 9-transistor stage.** The stage-3 output pulled low at
each rising clock before stage 2 had discharged, which added cycles above
about 4 GHz. The stage-2 NMOS is now twice the stage-3 NMOS, with a 3 um output
PMOS.

**Slow modulus loop.** Three series PMOS behind an inverter in the modulus
flip-flop made the loop slow. Its first stage is now a NAND form fed by q2b
and gb, with q3 gated through a static NAND with mc.

**Charge sharing in the counter.** With the clocked PMOS at the top of the
first-stage stack, inner-node charge lifted x1 to 0.6 V while the clock was
high, the ring skipped a state and divided by 6. The clocked PMOS now sits next
to x in every first stage.

**Late swallow decode.** The combinational swallow decode (a flip-flop and
three gates, about 450 ps) reached mc after the prescaler had sampled it at
4.6 GHz, so a swallow landed in the wrong cycle. The decode now looks one state
ahead and is registered in a TSPC flip-flop with an embedded NAND, which raised
the highest count frequency at tt from 4.52 to 5.33 GHz.

**No operating point.** The self-biased clock buffers sit at mid-rail at DC, so
the TSPC rings have no operating point, and the bias block needs about 40 ns to
start from zero. The bench finds the operating point of the bias block and the
buffers alone and starts the transient from it.

**Bias line kicked by the tail.** The tail's gate-drain capacitance kicked the
shared bias line at the second harmonic, and the buffer's current sagged by up
to half over tens of ns at slow. A 10 k and 1 pF gate filter cut the sag to
about 15 %.

**Prescaler loop too slow at slow.** At ss the loop from the clock through y2,
q2 and q2b to x1 did not close in one input period, because q2 must rise within
the clock's high half and x1 settle within its low half, so the prescaler
divided by 5 with mc low. The devices on that loop were widened and the first
two clock stages made 6/12 um, which counts right to 4.36 GHz at slow (12.5 %
above the oscillator's top). Wider clock drivers or flip-flops alone made it
slower, because the clock's swing shrank.

**Clock duty follows the CML swing.** The self-biased clock inverters slice at
the mean of the AC-coupled waveform, so 25 % less tail current moved the
clock's high time from 55 to 61 %. This sensitivity is still in the design,
and the prescaler draws 1.5 to 2.4 mW against its 1.5 mW budget, mostly
crowbar current in those inverters.

**Divider margin with the core's own swing.** Driven by the tank's own
waveform in place of an ideal half-sine of pi x vcore, the prescaler and
counters count right only 5 % above the oscillator's top at slow (drain peak
0.777 V, fundamental 0.375 V a side), against 12.5 % before and the 10 % that
the divider_margin row asks. The CML buffer is not the limit, since the
prescaler's clock still swings rail to rail at 1.1 times the top. The
prescaler's second flip-flop is (section 1.17), and the row is open in
signoff/pending.

1.8 Loop
--------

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
200 ns warm-up still drifted by about 18 ppm a ns. The exponential fit that
carried each node to its end left a few hundred ppm. Since the mean of each
such node must settle at the rest value of the gate bias or at vtune, every
warm-up snapshot now moves those nodes there (and the bank nodes of open
switches to the mean of their tank node). A restart still leaves them 0.5 to
1.8 mV off in the first nanoseconds, which short restarts measure and
correct until the miss is under 0.05 mV.

**Behavioural divider edge between steps.** With 200 ps steps and the default
charge tolerance, the behavioural divider edge was timed only to about
+/-100 ps. A 100 fF load on that ideal source holds it, and the settling error
is read from the behavioural phase, because solver noise on the edges is about
3 ps.

**Settling run did not settle with the pump on the filter's node.** Once the
pump's output and the filter's input became one node (the 0 V source that
had measured the pump current between them was taken out), the settling run
at tt ended 5.4 ps from its excess phase and never stayed within 1 ps for 20
cycles in 2 us. Its maximum step was 200 ps, and the delayed reference edge
then came with a period spread of 1.77 ps rms from the solver alone (50 ps
gave the same); the detector turned that into pump charge, so the loop itself
wandered. At 20 ps the spread is 0.10 ps rms for about 1.4 times the CPU, and
the run at tt settles in 1.50 us with its edges 0.02 ps from the excess phase
(schematic, loop bench's settling run alone at tt, 1759 s CPU).

**Late first DTC edges.** The first edges out of the operating point come 40 to
70 ps late, so both ten-cycle runs place the reference on a later edge pair.

**Default time-step limit.** A transient without a maximum step takes a
fiftieth of the run, which gave an oscillator at 3.40 GHz instead of 3.60 GHz.
Every loop run sets its maximum step.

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
gear, and every other loop run is repeated once with gear if trap stops so. At
fast, gear in turn stopped on the PFD's hold gate in the settling run's first
placement run, which stays open.

**Ten-cycle start off frequency.** The oscillator of the ten-cycle run at
N 28.5 ran 1807 ppm off the channel after its restart, and vtune fell 35 mV in
the first 20 ns. Three causes were found. The operating point of the whole
deck, with div held high from the snapshot, left the dn flip-flop of the
detector set, so the pump sank 35 uA for the 7 ns before the first edge pair
(200 fC). The snapshot, taken at a tank zero crossing, lost the coil's
current, so the tank rebuilt its amplitude. A restart with uic, tried as the
cure, starts the kit models' internal nodes at zero, and the varactor then
drew 157 fC from vtune. The restart now solves an operating point in which
both detector flip-flops are held cleared (by their storage nodes) and a and
b are held where the DC drop of each coil half equals its inductor current in
the snapshot, while the tank capacitors keep their own plate voltages. A
resistor test of the coil at DC gives each half's resistance and the
direction of its inductors. The snapshot is taken where the coil's inductive
voltage is smallest, and the varactor's common node moves with a and b so
that its charge stays.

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
low, which its range, overlap and threshold-overlap figures carry.

**Pump range against Kvco.** Holding Icp x Kvco needs the top icp code at
N 29 (band 7, -74 MHz/V) and the bottom code, still 9 % high, at N 28.5
(band 8, -173 MHz/V). The pump's current range is too narrow for the spread of
Kvco across the window, which stays open for the loop-gain setting.

**Bias not settled in the divider bench.** The bench first started every
transient with uic, and the kit transistors' internal nodes cannot take an
initial condition, so they started at zero. The bias block then took about
100 ns to recover, and the CML current ran about 25 % low through the whole
count, which looked like a miscount of the divider at slow. ngspice now solves
the starting point with the bias and buffer nodes held at their rest values
and every prescaler and counter node at 0 V, and the tail current is flat to
under 1 %.

**Settling run too slow for CI.** The settling run takes about 30 CPU-minutes
at each of the three corners. Nearly every step is held at the 20 ps maximum
(105,030 steps in 2 us, three Newton iterations each), and device evaluation
is 85 % of the CPU. A longer step with a tighter truncation limit did not pay.
With a 200 ps maximum and trtol 1 the first 0.3 us took 23 % more CPU than at
20 ps, and the period of the delayed reference spread by 0.42 ps rms against
0.15 ps. A sampler cut down to its input buffers and trim banks (arbiter,
filter and capture left out, 6 fF on each arbiter input) took 29 % off the run
at tt (1288 s against 1803 s over 2 us, settling deck alone on the working
copy of d9f47b4), with settle_us unchanged at 1.5298 us and settle_final_ps
0.005 ps off. With the fast models, however, the same pair of 2 us decks gave
settle_us 1.6016 and 1.7696 us and final errors 0.45 ps apart, because the
solver alone moves single reference edges by 0.3 to 0.6 ps at fast and the
loop carries such a step for a microsecond. The cut was therefore not taken,
and the settling run still holds the whole sampler.

1.9 Synthesizer logic
---------------------

**Kvco count too coarse and too long.** Each of the two Kvco counts can be one
off as the window meets the prescaler's phase, so their difference is good to
two counts. At 256 cycles and the 0.35 V between the preset levels it is 13 to
32 counts over 75 to 175 MHz/V, which sets icp only to within 6 to 15 %. In
the sequencer testbench (Icarus, logic with a plant model) the count read 30
against 31.4 at 175 MHz/V and 13 against 14.3 at 80 MHz/V. The measurement
also takes 6.86 us there, against 2.5 us in the lock-time budget, and band
search takes 4.60 us. Counting fvco/4 cannot do better within the budget, so
this stays open with the loop-gain setting.

**Count window spanning lock.** In the sequencer testbench a count of the
divider made while the loop locked read within the tolerance of 896 and let
acquisition pass although the divider miscounted. Lock now takes two passing
counts in a row.

**Sign runs during pull-in.** The first sequencer restarted band search on
64 equal sampler signs in acquisition as well, where long runs are normal
while the loop pulls in. Only a window flag or the time-out ends acquisition
now, and the run length counts as loss of lock from calibration on.

**Reset at time zero.** The reset test first held rst_n low from time zero.
Icarus gives the flip-flops no edge there, so all 49 output bits stayed
unknown until the first clock edge. The testbench now lowers rst_n 0.5 ns
after time zero, as a pin would fall.

**Multipliers in the code's path.** A first timing check of the logic
(Yosys netlist on the kit's slow library at 1.08 V and 125 C, OpenSTA with an
ideal clock, no wires and no buffering) gave -1.8 ns of setup slack on the
path from the residue through gain x residue, the bow term and the clamp to
the DTC code. The accumulator now runs a step ahead, so gain x residue is
registered a step and the bow's parabola two steps before the code, and the
parabola takes 8 residue bits. The Kvco divider read its dividend through a
24-way multiplexer and now shifts it from a register. The same check then
left -0.7 ns on paths that start at the modulator's unbuffered enable (fanout
112), which the flow's buffering must close. It is no substitute for the
flow's own timing.

**Pump range and step.** The pump gives (26 + icp) units, a 2.19:1 range. A
linear 5-bit code cannot give both 3:1 and steps of 5 % or less, so the logic
takes (15 + icp) units (3.07:1, steps of 6.7 % at the bottom), and the pump
must follow.

1.10 Oscillator phase noise
---------------------------

**Kick shifts read against a fitted drift.** The first kick run fitted the
tank's zero crossings as a cubic drift with one step per kick. The gates and
the varactor's common node settle over tens of ns, so the period moved by
0.2 ps over the 88 ns run. The fit left 370 fs rms against kick shifts of 50
to 300 fs, and a kick of twice the charge read -1.9 times the shift of a
single one. Each kicked run is now paired with the same run unkicked, and a
kick's shift is the change of their crossing offset, which settles to within
a few fs two cycles after the kick.

**Kick on a crossing.** A kick placed at a zero crossing moved that crossing
by 160 fs and spoilt the level read before the kick. Crossings less than
0.05 of a period before a kick are left out.

**Kicks placed from a short run.** Kick times taken from the 11 ns run's
period left gaps of up to 0.11 of a cycle between kick phases over the long
run, and a kick of twice the charge read 1.18 to 1.41 times its expected
shift, because the single kicks it was compared with sat at other phases. The kicks are now
placed on the crossings of the unkicked run itself, and each linearity kick
repeats the phase of a single kick.

**Bias resistors set the phase noise.** The estimate is -102.0 dBc/Hz at
1 MHz in band 0 at tt (-101.1 at slow, -103.3 at fast), against the
-114 dBc/Hz of the plan's jitter budget. About 58 % comes from the vcobias divider, whose 34 k source and
2 pF put a pole at 2.3 MHz, so its thermal noise reaches the gates at 1 MHz
and pushes the frequency by about -714 MHz/V. The 20 k gate resistors add
20 %, and the 40 k resistor of the varactor's common node adds 19 % through
a Kvco of -191 MHz/V. The pair and the coil alone give about -116 dBc/Hz.
Every bias resistor on the gates and on the varactor must have its pole with
the node's capacitance well below 1 MHz (a larger resistor or more
capacitance), or a much lower impedance. This belongs to the oscillator's
retune, and row oscillator_pn stays open until then. The 1/f3 corner (0.5 to 1.3 kHz
over the corners) is met by a wide margin, partly because this white floor
is high. The tank-node sources alone have their corner at 3 to 26 kHz, since
the ISF's mean is under 2.5 % of its rms value at both nodes.

1.11 DTC sweep
--------------

The first two notes come from runs of the dtc bench's sweep deck on 29 codes
at tt (schematic), with the code list 0 to 15, 511, 0, 256, 255, 254, 257, 127,
128, 383, 384, 511, 510 and 0, compared with the same deck at the bench's
settings.

**Looser truncation limits read erratic delays.** With reltol x trtol at
1e-4, ten times the sweep's, the delays moved by up to 0.14 ps, and at 1e-3
by up to 1.3 ps, jumping by 1 ps between neighbouring codes. The product
decides, since reltol 1e-4 with trtol 0.1 stayed within 0.011 ps of the
sweep. Gear at 1e-3 gave smooth errors over codes 0 to 15 but read codes 510
and 511 1.0 to 1.3 ps early, and trap with xmu 0.45 put every delay about
0.5 ps early. The sweep keeps trap at 1e-5. A limit of 1e-4 would take 0.55
of its time, and 1e-3 would take 0.28.

**Sweep time not cut.** The sweep was one transient already, so nothing was
saved by joining runs. A reference cycle takes about 620 accepted time points
at any code (300 across the measured rising edge, 120 at the falling edge and
the code change, 200 through the pull-up and the plate reset), with about
four Newton iterations a point and a quarter of the points rejected. An
iteration costs 1.7 ms, 88 % of it in loading the 142 kit transistors, and
the loads and code buffers are 78 of them, so a code costs about 4.4 CPU-s
at tt. A 1 ps step cap costs about 31 CPU-s a cycle, and a resolution check
over every code would need a second sweep at a tighter limit, which is not
made. The series resistor in the kit's MIM capacitor model costs nothing
measurable, since plain capacitors in its place ran as fast.

**Low codes remember a high predecessor at slow.** In the dtc bench at slow
(schematic, this version), code 1 read 0.099 ps later after code 510 than
after code 0, and code 0 read 0.058 ps earlier after code 511 than after the
warm-up at code 0. Reruns of those pairs with a 1 ps step cap gave 0.105 and
0.060 ps, so the effect is in the circuit, not in the time step. At fast no
code moved by more than 0.012 ps. At slow the shift of code 1 grows with the
predecessor's switched capacitance: 0.006 ps after 256, 0.068 ps after 448,
0.089 ps after 496 and 0.099 ps after 510, at the sweep's settings. This
points at a large bank's ramp still above ground when the pull-up starts,
which would leave the next code's floating plates higher, but that has not
been checked. The reset change of section 1.22 met the row, but was taken
out again, so dtc_memory stays open at slow.

**Sweep split into parts.** The sweep ran 50 to 51 minutes in the whole
sign-off run against the bench's 60-minute limit. It now runs as four
transients side by side (codes 0 to 147, 148 to 295, 296 to 443 and 444 to
511), next to the order and fine reruns, with at most four ngspice runs at a
time. The first cut warmed each part up for one cycle at the code below its
first, and two things went wrong, both seen in trial runs at slow
(schematic). The first code after a warm-up from the operating point read
0.16 ps off (code 8 after a warm-up at 7, against the same code in one run
over codes 0 to 15), the second 0.0012 ps and the third 0.0001 ps. The pfd
flip-flop load also toggles on every output edge, and its state moves the
delay. The warm-up at code 0 gives two output edges at slow (a start-up
glitch at 2.0 ns and the edge at 2.8 ns), while warm-ups at codes 145, 293,
441 and 511 give one, so those parts ran with the flip-flop in the other
state. Against the single sweep, their even codes then read 0.008 ps late
and their odd codes 0.0075 ps early on average, 0.0265 ps at worst. Every
part is now warmed up at code 0 as the single sweep is, then runs from an
even code at least four codes below its own, and drops those delays. In
trial runs of 18 to 22 codes after that fix, most codes matched the single
sweep to 0.0001 ps, but single codes still moved by up to 0.013 ps and then
matched again. Those codes differ between trials with two and with four
lead-in codes, so they are taken to be time-step noise. Trials that also
held every cycle at its time in the single sweep, with the part resting at
its operating point until then, moved single codes by up to 0.018 ps, so
that was not kept. The whole bench's figures with the parts are in the last
note of this section.

**Order rerun and the flip-flop load.** The order rerun is warmed up at code
511, which gives one output edge at slow against two for the sweep's warm-up
at code 0. Codes 510, 1, 384, 127, 256 and 255 of the rerun are therefore
read with the pfd flip-flop in the other state than in the sweep, which by
the note above can move them by about 0.01 ps. Code 1 after 510, the largest
change at slow, is one of them. The rerun has not been changed.

**Quiet parts at a looser limit not kept.** ngspice-45 applies an option
changed during a pause only to a run started by the deck's own .tran line.
After a pause in a run started by tran in the control block, the old
tolerances still held (an RC deck kept its point count). A deck was
therefore tried that keeps the sweep's limit from 0.2 ns before each rising
edge to 2.0 ns after it and pauses to loosen trtol between. On 19 codes at
slow (0 to 7, 254 to 257, 509 to 511, then 0, 1, 384 and 127), trtol 1
cut the accepted points by 44 % and the analysis time by 31 %, but moved
the delays by up to 0.070 ps. With trtol 0.1 the points fell by 29 % and
the delays moved by up to 0.018 ps. Loosening only from 2.0 to 3.9 ns
after the edge saved 2 % of the points and still moved a code by 0.026 ps.
The pauses alone, with no change of tolerance, moved codes 0 to 15 by up
to 0.004 ps. The first pause of such a run is also logged as "Too many
iterations without convergence", which the run checks could not tell from
a real failure. The sweep keeps one limit throughout.

**No other saving found.** In the 19-code run at the sweep's settings at
slow, ngspice's rusage gave 615 accepted points a cycle, a quarter of the
points rejected and three Newton iterations a point. Device loading took
82 % of the analysis time, factoring 4 % and the truncation check 4 %. The
code bits' kit buffers already switch only when their bit changes. The
loads and code buffers stay, so the sweep's CPU time is not cut, and the
parts add 15 cycles to the 513 of one sweep.

**Runs of the bench in parts.** The table below compares the dtc bench
(``signoff sim signoff/pll.toml dtc``, schematic) in parts on commit 2cdbd70
with the single sweep of d9f47b4 at slow. The single-sweep run was stopped
after its order rerun, so its resolution figure was computed from its table
and the fine rerun of the parts run, which uses the same deck. In the parts
run, 304 of the 512 codes matched the single sweep to 0.0001 ps, 26 moved by
more than 0.01 ps and the largest moved by 0.029 ps (code 218), at 0.004 ps
rms. The even and the odd codes of each part moved by less than 0.001 ps on
average. These moves are larger than the 0.01 ps aimed at, but the figures
stay close, and the largest step moved by 1.1 % of its margin to 3 ps. At
fast the range of the parts run equals that of the last whole sign-off
run (385.55 ps).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, single sweep
     - slow, parts
     - fast, parts
   * - Largest step (step_max_ps)
     - 2.3994 ps
     - 2.4062 ps
     - 0.9603 ps
   * - Range (range_ps)
     - 1002.44 ps
     - 1002.44 ps
     - 385.55 ps
   * - Mean step and bow
     - 1.9617 and 0.3810 ps
     - 1.9617 and 0.3809 ps
     - 0.7545 and 0.6531 ps
   * - Change after a far predecessor (predecessor_ps)
     - 0.0987 ps
     - 0.0987 ps
     - 0.0117 ps
   * - Change with a 1 ps step cap (resolution_ps)
     - 0.0498 ps
     - 0.0498 ps
     - 0.0220 ps
   * - Sweep, order and fine CPU time
     - not read
     - 2266, 47 and 275 s
     - 2324, 53 and 299 s
   * - Wall time of the bench
     - 52 min to the end of the order rerun
     - 15.9 min
     - 14.7 min

The machine was shared with other runs throughout, so the wall and CPU
times are only a guide.

1.12 Window comparator and frequency counter
--------------------------------------------

**Deck parameter named like a kit device.** A vtwin bench parameter called
rhigh stopped ngspice with "Undefined parameter [rhigh]" in the sweep's PWL
source, because rhigh is also a kit resistor. The parameters are now named
frac_low and frac_high.

**Counter bench far over its CPU budget.** With the oscillator, prescaler,
counters and counter all on transistors, a nanosecond cost about 6 CPU seconds
at tt (about 7 s with kit buffers as count loads), so a first 16-cycle count
window ran for over 15 minutes in its first case alone, and a 2-cycle window
took 7.5 CPU minutes for the three cases. The bench now counts over one
reference cycle (about 7 counts) with capacitor estimates for the count and div
loads. The longer windows stay unsimulated (signoff/pending, fcounter_window).

**Count read too early.** Read 2.5 ns after the window closed, count bit 0 sat
at 0.39 V, because the count gate shuts up to two prescaler cycles after the
window and the ripple follows. The count is now read 5 ns after the window.

**Retiming clocked in lock.** The three retiming flip-flops ran on the
prescaler output all the time and drew 57 to 240 uW with the window closed.
The input is now gated by the window and its retimed copies, which stops every
clock once the last of them has fallen. With a NAND as the gate 3 to 4 uW were
left at slow and fast.

**One count too many after the clock gate.** With a plain NAND as that gate,
every case at fast counted 8 against 7.08 to 7.38 expected. A window that rises
while the prescaler output is high passes at once as a clock edge, so the first
flip-flop samples the window one extra time. The kit clock gate
(sg13g2_lgcp_1), which latches its enable while its clock is high, now takes
the place of the NAND, and every case at fast now counts 7. Its own clock
inverters still follow the prescaler output, so 8 to 55 uW remain with the
window closed over the three corners.

**Output buffer duty cycle with the core's own swing.** Driven by the
oscillator itself instead of a half-sine of pi x vcore, the drain peak is
0.74 V at slow, and the buffer's duty cycle there rose from 51.2 to 55.2 %
(51.8 to 51.9 % at tt, 51.0 to 50.6 % at fast). No row holds the duty cycle
yet, so this is listed in signoff/pending (outbuf_duty) for the buffer's
rework with its regulator.

**Comparator bench stops under the ladder fault.** With the planted
ladder fault (a resistor drawn 284.9 um in place of 248.9 um) the vtwin
bench stops on "timestep too small" at ff and 105 C, at about 191 us, as the
high flag switches with its threshold near 0.83 V and the regenerative stage
kicks the 13.4 k source node. 1 Tohm shunts on every node let that run finish
but not the same fault at ss and 105 C. The bench now integrates with trap in
place of Gear. With trap the patched copy ran at all three corners and both
temperature ends (worst thresholds 21.4 to 25.8 mV against 10, ``signoff sim``
runs of vtwin on the patched copy of 4b61ae1), and the clean bench read the
same thresholds as with Gear (worst 7.32 mV at ss and -40 C, as in the whole
sign-off run of 3ce889c).

1.13 Phase-domain model
-----------------------

The figures in this section are from the model bench at tt
(``signoff sim signoff/pll.toml model --corner tt``, commit 8cf4459), fed by
the schematic's block runs at that corner, unless a note names another run.

**Lock detector slips during acquisition.** Acquisition starts from the high
preset level, where the Kvco count leaves vtune, up to 0.35 V from the lock
point. The phase error then keeps one sign for microseconds while C1 charges
through R1 (2.3 us), so the lock detector's run of 64 cycles of one sign ends
every attempt with a slip, 64 cycles after ACQUIRE_SETTLE, and the sequencer
starts again from the preset. On the two near-integer channels of band 7 the
attempt ends instead on vtune crossing the 0.38 V comparator threshold. No
channel locks within 40 us. A slip must not end acquisition before the
lock detector has first seen lock, or acquisition must start near the lock
point; the logic has neither yet, and the lock_time row stays open.

**Lock time over the budget without restarts too.** With the restarts left
out, the preset is released 12.27 us after reset (the two Kvco counts take
6.8 us of it with KVCO_SETTLE 150 and KVCO_WINDOW 256, against 2.5 us in the
budget), and the oscillator reaches 1 ppm 25.0 to 34.3 us after reset, the
tail being the filter's zero. The near-integer channels 28.004 and 28.996 never
do, see the LMS note below.

**Bandwidth and peaking follow the local Kvco.** Band 10 at tt falls 34 MHz/V
at 0.35 V and 215 MHz/V at 0.80 V, and icp is set from the chord between the
preset levels, so the bandwidth runs from 0.31 to 1.93 MHz over lock points
across the window and peaking reaches 2.13 dB at its top. The varactor is
still one slice (design review, finding 11), so both rows stay open.

**LMS turned round on near-integer channels.** On N 28.004 the residue moves
0.004 a cycle, its tone (0.5 MHz) lies inside the bandwidth, and the loop's
phase shift turns the sign-sign gradient round. On blocks made up for the
model's tests (straight tuning curves, a linear DTC of 1.2 ps) the gain
walked away from its value (31044 against about 30470 after 6000 cycles) and
the spur rose to -34 dBc. The model therefore calibrates such channels on the
fraction 1/32 away (tone at 3.9 MHz) and holds the coefficients, which the
logic can do through CONTROL_LMS_HOLD, and the worst spur at tt is then
-51.5 dBc. The logic's own sequence adapts in every locked state, and with it
the near-integer channels do not settle within 1 ppm.

**Band picked at vmid leaves the window at slow.** At slow, band search picks
band 9 for N 28.0 and 28.004 from its counts at vmid, but band 9 reaches
3.5005 GHz only at 0.21 V, below the window, where the varactor has run out
of range (model bench at slow, commit aa2b1b4). Acquisition there rails and
restarts, and the spur run on N 28.004 in that band reads -4.6 dBc, since the
loop has almost no gain left. Band search must weigh the counts with the
varactor's shape (the lower half of the window tunes three to six times less
than the upper half) or the bank must step finer at the bottom of the range.

**Lock read from the fractional tone.** A 64-cycle mean of the frequency read
the in-band tone of a near-integer channel, which is a phase modulation, as a
frequency error of about 1 ppm. The lock time now takes the mean over 2 us
centred on each instant, which holds tones of 0.5 MHz and above.

**Preset and pump.** The blocks have no pump enable, so during band search and
the Kvco counts the detector keeps driving the pump against the preset. The
preset holds only C1's node (through 3.2 k), and a pump current of 50 uA that
flows most of each cycle would hold the pump node and vtune more than 1 V
from it through R1. The model holds the pump idle while a preset is
asserted, and the circuits or the logic must do the same.

**Pump held at the window's currents.** At fast, acquisition drove vtune to
-0.2 V, because the pump had been measured over the window alone and the
model held its end currents beyond it. The pump is now swept from rail to
rail, and each tuning curve is carried 0.15 V past its measured points and
held flat beyond.

**Cost of NumPy on four modes.** The filter's exact step took 320 us a cycle in
NumPy on its four modes, because every call's overhead outweighs the
arithmetic. The step is now written in plain floats on the modal state
(65 us) and checked against the augmented exponential.

**Sampler measurement lost in a merge.** Once the sampler bench was rewritten
around zero net pump charge, the model bench's sampler measurement still
called the former bench's sweep, so the model bench stopped at every corner.
It now takes the decision point at mid trim, the PFD balance point (equal up
and dn pulses) and the reset width from a short steered run of the new
bench's deck: the trim's end codes and mid code at aligned edges, the charge
line at -64 and +64 ps and a bisection to 1 ps. At tt that gave a decision
point of 26.6 ps, a balance of 19.1 ps and a 541 ps reset, against 27.0 ps
for the decision point in the sampler bench itself (``signoff sim`` of the
model bench at tt on the working copy of 2cf94d5, whose sampler code is that of f670a40). The run costs about 8
CPU-minutes a corner. Under the whole sign-off run's load (657ee79) the model
bench at fast then ran past its 30-minute limit, so the limit is now 60.

1.14 Oscillator trap, gate drive and bias
----------------------------------------

**Trap tuned too high.** With k 0.6 the common-mode resonance sat at 2.35 to
2.55 times the carrier, because the biased pair adds capacitance that the
differential mode sees and the common mode does not. At k 0.46 with 0.64 nH
halves (L(1+k) kept at 0.93 nH) AC runs of the tank with the pair biased gave
1.88 to 2.26 over the corners, the top at ff in band 0 and the bottom at ss and
-40 C in band 15. The spread comes from the bank's single-ended capacitance,
which both modes see, and from the cap_cmim corner, and it is only a little
narrower than the 1.8 to 2.2 window. The coil is now k 0.42 with 0.654 nH
halves, which centres the spread in the window with under 1 % to spare at
either end (ratio rows below).

**Gate coupling.** The 2 pF coupling capacitors passed 0.80 of the drain swing
to the gates. At 5 pF the gates saw 0.91 of it at tt but 0.887 at ff, where
cap_cmim is 10 % low, so the capacitors are now 6.5 pF (0.91 at ff). The gate
resistors went from 20 k to 8 k, which keeps the gates' time constant near its
former 50 ns (56 ns). The larger capacitors load each side with about 0.08 pF
more, and the fixed capacitors went from 0.75 to 0.615 pF, which also brings
the bands back up by the 1.2 % that the stronger drive took off the carrier.
The drains still peak at 0.86 V in band 7 at tt (0.91 V at most), not at
pi x vcore. In band 7 at tt each drain stays under
0.12 V for only 31 % of the period, so its high part is wider than a half-sine
and peaks lower for the same mean. More coupling alone did not move it (0.85 V
at 0.80, 0.87 V at 0.92), and a higher bias is not the fix, so the case stays
open with the vco_noise bench.

**Gate bias on the bare supply.** The gate bias was 6/15 of vdd, with 0.018
of vdd's ripple at 10 MHz on the gates. A divider of the core rail alone cannot
reach the 0.45 V or so that the pair needs to start at ss and -40 C. The bias
is now vcore plus 1/11 of (vdd - vcore), from a 2 M and 200 k rppd divider into
6 pF (1.1 us), which passes about 1/760 of vdd's ripple at 10 MHz by hand
calculation. It sits at 0.473 V at tt and 0.458 V at ss and 1.14 V, against
0.480 and 0.456 V before.

**Tuning read before the bias settled.** Once the tank swings, the gates and
the varactor node rectify. At tt in band 7 the gates' common mean fell about
5 mV below the DC bias and vtune 4 to 6 mV below its source, and that charge
came back through the gate resistors from the 1.1 us bias filter and through
the filter output. After a 0.2 V kick the frequency was still drifting
1.5 MHz over 34 ns, and the 1.1 us filter made it worse. The frequency run now
starts from the operating point and a 4 mA, 200 ps current pulse between the
tank nodes, which starts the tank near its final amplitude. A 4 ns probe run
measures the drop, and the measured run starts the gates and the tuning and
varactor nodes that far above their DC levels. The tuning node's own drop
understates what the varactor takes and the common node's overstates it, so
the mean of the two is used. At tt in band 7 the frequency then stays within
about 0.05 MHz from 5 to 23 ns, and the run is read from 5 to 9 ns. At the top
of the window the varactor node still ends 1 to 3 mV off, and the frequency
moves by up to about 0.7 MHz within the window (drift_max_mhz), so these points
are not fully settled. The residual distance of the gates' common mean and of
the varactor node from their DC levels is printed with each point.

**Varactor feed.** The varactor's common node is a virtual ground in the
differential mode, so its feed resistor costs no Q. At 40 k it put a pole near
10 MHz into the loop, and its thermal noise at 150 MHz/V alone came to about
-111 dBc/Hz at 1 MHz (hand calculation). The feed is now 5 k, with a pole near
80 MHz and -120 dBc/Hz.

**Runs.** The vco bench (``signoff sim signoff/pll.toml vco``, schematic) on
commit 7a1212e gave the figures below. Each corner includes both temperature
ends. The bench took 29.5 CPU minutes at tt, 27.8 at slow and 35.1 at fast,
against 30.6 at tt for the first-cut bench on 7eed44c.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Common-mode resonance over the carrier
     - 1.891 to 2.120
     - 1.815 to 2.043
     - 1.963 to 2.198
   * - Gate coupling, least
     - 0.925
     - 0.938
     - 0.909
   * - Drain peak
     - 0.910 V
     - 0.818 V
     - 0.987 V
   * - Least overlap between the window thresholds
     - 14.6 MHz (-40 C)
     - 3.50 MHz (-40 C), missed
     - 22.3 MHz (-40 C)
   * - Frequency drift within the window, largest
     - 0.58 MHz
     - 0.67 MHz
     - 0.37 MHz
   * - Bias node off its DC level, largest
     - 2.6 mV
     - 2.4 mV
     - 2.4 mV

The ratio's spread over the corners (1.815 to 2.198) fills the window, so any
change of the tank's single-ended capacitance must be checked against both
ratio rows. At tt, band 8 reaches 3.5625 GHz (N 28.5) at vtune 0.676 V with a
local Kvco of -172 MHz/V, from four points of the same frequency run between
0.60 and 0.75 V.

The bands sit 1.4 % higher at slow than before (top 3.929 against 3.876 GHz),
so the divider bench at slow (``signoff sim``, schematic, 13.4 CPU minutes)
counts right to 4.322 GHz, a margin of exactly its 10 % limit, against 12.5 %
before. Its search steps by 2.5 % of the top, so the true margin lies between
10 and 12.5 %.

1.15 Balance trim and pump range
--------------------------------

**Balance trim in current.** The first trim added diode width to the pump's
NMOS reference, so its reach in time shrank with the reset pulse and the
pump's up and down currents were matched only at mid code. The trim is now a
6-bit bank of MOS capacitors behind PMOS switches on the sampler's divn node,
with a fixed copy of code 32 on refn, and the pump's NMOS reference is an
exact copy of its down source. At tt a code step moves the decision point by
about 2.7 ps, and codes 0 and 63 reach -91.5 and +80.9 ps from code 32.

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
slow), against -0.46 fC from 250 ps pulses of kit buffers. The cause is not
found yet, and the case stays open with row sampler_gap.

**Five trim bits short of the gap.** Driven by the DTC and the counters, the
sampler decides 27.1 ps after the aligned crossings of ref and div at tt,
while the pump reaches zero net charge at -40.9 ps, so the gap at mid trim is
+68.0 ps. The first bank of 31 units reached only -43.4 to +37.7 ps. A sixth
bit of 32 units doubles the reach, and code 8 then leaves -0.72 ps.

**Sampler bench too slow for corners.** With the DTC, the counters and the
pump in the deck, a nominal run of the sampler bench takes about 20
CPU-minutes at tt. The pump is therefore simulated only in the sweep that
finds zero net charge, and the row stays at tt with its mismatch samples.

1.16 Logic closed around the model
----------------------------------

The runs in this section are of the closed-loop logic bench
(``signoff sim signoff/pll.toml logic``, Icarus and the model with the
nominal blocks of rtl/tb/cocotb/blocks_tt.toml, before the band_edge case
was added), unless a note names a patched copy or a later commit. No case
reached locked, and every case failed. After the fixes below, the run of
edfa198 passed every check of its 10 cases, with locks 2709 to 3861 cycles
after the channel write.

**Acquisition time-out before the phase settles.** At the end of the Kvco
count the divider has run freely, and acquisition starts with nanoseconds of
phase error. At N 28.0 the oscillator is within 150 ppm of the channel 35
cycles into acquisition, but the phase error then decays with the filter's
slow pole (R1 C1 is 2.3 us, about 250 cycles), from 2.1 ns at that point to
43 ps at the end of the 1000 cycles of ACQUIRE_TIMEOUT, and the sampler never
changes sign before the time-out restarts the sequence. On a copy with
ACQUIRE_TIMEOUT 2047 (the timer's largest value, not committed), range_high,
window_high, channel_step, frequency_kick and gain_range reached locked 2900
to 3800 cycles after enable, within 0.6 ppm of the channel, while range_low
(time-out with 0.3 ps of error left), window_low and sampler_offset still did
not. The acquisition must start from an aligned divider phase, or its
time-out must cover the phase tail. The logic has no way to align the
divider, so ACQUIRE_TIMEOUT is now 3000 cycles on a 12-bit timer, and vtune
is preset back to vmid while icp is worked out, which brings C1 nearer its
final voltage (the tail's size grows with that distance, about 1 ns for
0.1 V at 35 uA).

**Pump free during the Kvco division.** For the 26 cycles of the icp
division no preset is asserted and the modulator is held, and the logic has
no pump enable, so the detector drives vtune from the high preset level to
1.05 V (window_low, channel of band 9 at 0.46 V). The pull-back then
overshoots to 0.374 V, 79 cycles into acquisition, and the window flag
restarts the sequence. The pump needs an enable from the logic, held off
until the modulator runs. The sequencer now drives pump_enable from a
flip-flop, high from ACQUIRE on, and the plant runs the pump only with it.
The PFD reset that it must drive is not wired in circuits/synth.sp yet.

**Sampler offset never reaches cal_fail.** With the sampler's decision
100 ps off the balance point, every decision is early, the lock detector sees
no sign change, and the balance trim, which adapts only from CALIBRATE on,
never moves. The sequence restarts on every time-out and cal_fail stays low
(16000 cycles, trim 32). The trim must adapt, or its end be judged, before
lock is taken from the sampler's signs. It now adapts with the lock detector
from ACQUIRE_SETTLE cycles into acquisition, keeps its code through a
restart, and raises cal_fail at either end.

**Loss of lock after a trim step.** On the copy with ACQUIRE_TIMEOUT 2047,
window_high, channel_step and frequency_kick lost LOCKED 67 cycles after it
was asserted, on a run of 64 early decisions (range_high held it).
In the trace of frequency_kick the detector's error then stayed within about
1 ps of zero, the trim stepped from 32 to 31 as LOCKED began, and every
decision was early from then on, since one step (2.74 ps) moved the decision
point out of the error's spread. With the plant's trim step also cut to
0.5 ps (a second copy, not committed), LOCKED held for the 768 cycles of the
check in range_high, window_high, band_edge (band 8), channel_step at both
channels and frequency_kick up to the kick, and 5 checks failed in all. The
trim's step must stay under the error's spread, or the run rule must allow
for a trim step. After a step that overshoots, the next trim block sees one
sign throughout and steps back, so a run of one sign caused by the trim ends
within about one block. LOCK_RUN is now two trim blocks. A restart of the
run count on every trim step was not taken, because the trim also steps
every block during a real loss of lock and would then hide it.

**Trim following the acquisition tail.** With the trim adapting from
acquisition and blocks of 256 cycles (a copy before the present commit), the
100 ps offset case still ended at trim 46 after 16000 cycles. During the
first 500 to 700 cycles of each attempt the phase error lay above the
decision point, so the trim walked down by two or three steps before it
turned, and each attempt gained only about five steps. In frequency_kick the
trim followed the tail after the relock down to code 26 and returned at one
step in 256 cycles, so the sampler saw only early decisions until the
3000-cycle time-out. TRIM_BLOCK is now 64 cycles with a threshold of 16,
twice the spread of 64 random decisions, and the 100 ps case reached trim 63
within the first attempt.

**Pump's first kicks across the window.** In the model's sequence (test
blocks with straight tuning curves, lock point 0.695 V) the first pump pulses
after release, with nearly a reference period of divider error, drove vtune
to 0.87 V through R1 for 60 to 90 cycles, and the window flag ended every
attempt. ACQUIRE_SETTLE, during which the flags and the trim are ignored, is
now 128 cycles.

**Pump law.** The logic took the pump as (15 + icp) units of 1.6 uA, while
circuits/cp.sp gives 1.25 uA x (21 + icp[3:0]), raised by 32/18 with icp[4].
loop_gain now works out the target current in units of 1.25/18 uA and takes
the code nearest to it in current, from a table of midpoints made from the
package's law, and the model's icp_code does the same. The reset code is now
16 (46.7 uA), nearest the former reset current.

**Model's sequence behind the logic.** model/sequence.py still ended
acquisition on a run of LOCK_RUN signs, which the logic had stopped doing,
held the high preset through the icp division and adapted the trim only from
lock. It now follows the logic in each of these, with a test that the first
attempt rides out the sign runs of the phase tail and one that a 100 ps
offset drives the trim to its end.

1.17 Divider and frequency counter bench time
---------------------------------------------

**Divider trials on a 5 ps step.** Every divider trial ran at 50 points an
input cycle, and almost every internal step sat at that limit, so the bench
took 13.3 CPU-minutes at tt and 11.8 at slow. At 25 points an input cycle the
top trial's div edges moved by 1.4 ps and the prescaler's power by 0.2 %
against the run at 50. The bench now runs at 25 points. In signoff sim runs
of the divider bench on the working copy of d9f47b4 (schematic), the margin
stayed at 37.5 % at tt and 5 % at slow, with the same frequencies and search
steps, and the power moved from 1.939 to 1.942 mW at tt and not at all at
slow. The bench took 8.4 CPU-minutes at tt and 6.8 at slow. At fast, with no
run before the change, it gave 37.5 % in 9.1 CPU-minutes.

**Counter bench on a coarser step.** At 25 points an oscillator cycle in
place of 40, the fcounter bench stopped at tt on "timestep too small" at
1.99 ns in its high case, as the tank started, and its channel frequency
had moved from 3.6102 to 3.6055 GHz. The bench keeps 40 points, and its
5.2 CPU-minutes at tt (signoff sim run on the working copy of c1c35b6) are
unchanged.

**Prescaler limit at slow.** At slow the prescaler divides by 6 in place of
4 at 4.322 GHz (1.1 times the oscillator's top), while its clock is still
rail to rail (0 to 1.11 V, high for 51.6 % of the period) and the CML
output swings 0.465 to 1.056 V, so the CML buffer is not the limit. The
falling output of the shift flip-flop (q2) does not complete within the
clock's high half through its two series 1.5 um NMOS, floats near 0.5 V
through the low half, and the modulus flip-flop then samples its old
state. Those devices are kept at half of stage 2 against the output
glitch. Widening them with stage 2, the precharge PMOS, the stage-1 PMOS,
q2's pull-up and its inverter, in five steps up to twice the present
widths, moved the slow edge from one node of the loop to the next (q1b's
fall, x2's rise, y2's precharge, x1's rise) and shrank the clock's swing
to 0.02 to 1.05 V, and every step still miscounted at 1.1 and 1.15 times
the top. With the last step's flip-flops and the clock inverters after the
first widened to 8/16 and 14/28 um, the clock swung only 0.38 to 1.17 V and
no div edge came. These were single trials of the divider bench at slow on
copies of the prescaler (schematic, working copy of c1c35b6). The margin
needs a flip-flop whose output stage does not trade its falling edge against
the glitch, and the case stays open in signoff/pending.

1.18 Sampler bench in one steered run
-------------------------------------

**Five runs for one sample.** The sampler bench placed div, probed the trim
codes, swept the skew over +/-64 ps in 8 ps steps with the pump, stepped by
1 ps across the decision without it, and checked the nulling code, each in a
run of its own. Every run repeated the 6 ns start and a warm-up cycle, and
most of the 43 cycles served one figure, so a nominal run at tt took 1390
CPU-seconds (run of d9f47b4). The bench now steers one transient. ngspice
stops 3 ns after each reference source edge, the bench reads the cycles so
far and alters the reference and trim sources from that cycle on, and the
run resumes. The cycles are placed as listed below.

- One warm-up cycle, and one cycle that places div against ref.
- The seven trim codes at aligned edges, as before.
- Two cycles at -64 and +64 ps, which with the probe cycles give the line of
  net charge against skew and the first bracket of the decision point.
- A bisection at mid code until the bracket is at most 0.7 ps wide (seven
  cycles, eight when the skews land off their targets).
- Two cycles 0.5 ps either side of the predicted point at the nulling code,
  and more until the bracket is at most 1.2 ps wide.

The figures of the nominal runs at tt are listed below (schematic, the
steered run of 7a98cf1). The figures of both rows agree within 0.07 ps. The
old decision point came from a 1.01 ps bracket, and the new one from a
0.60 ps bracket inside it. An earlier nominal run of nearly the same bench
(with the first probe cycle in the charge line and brackets of 0.6 and 1 ps)
took 662 CPU-seconds for 19 cycles, so the machine's load moves the CPU time
by about 15 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Five runs (d9f47b4)
     - One steered run
   * - Decision point at mid trim (offset_ps)
     - 27.08 ps
     - 27.01 ps
   * - Zero net charge (zero_charge_ps)
     - -40.89 ps
     - -40.92 ps
   * - Gap at mid trim (offset_gap_ps, row sampler_gap)
     - 67.97 ps
     - 67.93 ps
   * - Reach left beyond the gap (trim_margin_ps, row sampler_trim_reach)
     - 23.56 ps
     - 23.63 ps
   * - Trim shifts at codes 0 and 63
     - -91.54, +80.91 ps
     - -91.56, +80.92 ps
   * - Nulling code, gap measured there
     - 8, -0.72 ps
     - 8, -0.71 ps
   * - PFD reset with aligned inputs
     - 527.0 ps
     - 526.9 ps
   * - Cycles, CPU time
     - 43, 1390 s
     - 19, 776 s

The two mismatch samples run at tt are listed below (schematic, one run of
`signoff sim` with two samples, on the working copy before the bracket at the
nulling code was widened from 1 to 1.2 ps). Each took 19 cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - Sample 1
     - Sample 2
   * - Decision point at mid trim
     - +19.31 ps
     - +32.93 ps
   * - Zero net charge
     - -37.95 ps
     - -38.20 ps
   * - Gap at mid trim (row sampler_gap)
     - +57.26 ps
     - +71.14 ps
   * - Trim shifts at codes 0 and 63
     - -93.30, +82.49 ps
     - -87.15, +77.10 ps
   * - Reach left beyond the gap (row sampler_trim_reach)
     - 36.04 ps
     - 16.01 ps
   * - Nulling code, gap measured there
     - 12, -0.73 ps
     - 6, +0.97 ps
   * - CPU time
     - 780 s
     - 680 s

**Charge line from fewer cycles.** Fitted to the old bench's own 17 sweep
values, the line through -64 ps, +64 ps and seven copies of the value at
zero skew puts zero net charge at -41.00 ps, against -40.89 ps through all 17.
The values scatter by up to 17 aF about a cubic, and at 50 uA a 0.1 fC error
moves the zero by 2 ps, so the line keeps its ends at +/-64 ps, and the
steered run puts the zero at -40.92 ps. The first
probe cycle follows the place cycle's 1.1 ns up pulse and leaves 0.03 fC
more charge than the other six (nominal run and sample 2), so it is left out
of the line.

**Mismatch drawn twice.** The pump stood ahead of the sampler in the sweep's
deck and was left out of the other decks. The kit draws every device's
mismatch in deck order, so in a mismatch sample the sweep's sampler was not
the sampler of the fine run, although the bits of both runs made one
decision point. This was found by reading the decks, not by a run. The pump
now comes last in the deck, and every cycle is in one transient.

**A stop read as a failure.** At each stop ngspice reports an interrupted run
together with the last message of its operating point, here "too many
iterations without convergence" from the gmin steps that failed before source
stepping found the point. The steered run skips those lines and instead
checks that every stop was reached and that no bit, skew, delay or charge
read at a stop changed by the end of the run.

**KLU at the operating point.** With the KLU solver the operating point of
the deck with the pump fails (singular matrix at an internal node of a bias
resistor), while the default solver finds it, so the bench keeps the default.
On the place deck alone, KLU was 12 % faster and chgtol 1e-17 18 % faster
with crossings moved by up to 0.2 ps, so neither is used.

**Still short of the CPU aim.** At about 3.9 CPU-seconds per simulated
nanosecond, 3 CPU-minutes hold about 45 ns, or five reference cycles after
the start. The probe, the charge line and the two bisections need 17 to 19
cycles, so a sample takes 11 to 13 CPU-minutes and the 10 samples about 120,
against about 230 before.

1.19 Oscillator bench run time
------------------------------

Each point of the vco bench (16 bands at 0.35, 0.38, 0.77 and 0.80 V) is now
one transient read over 3 ns from 0.5 ns after its swing settles, but never
before 1.5 ns (a 4.5 ns run at tt), in place of a 4 ns probe and a 9 ns run
read from 5 to 9 ns. The bands are swept at one tuning voltage at a
time, in alternate directions, and each run starts the gates, the varactor's
common node and the tuning node at offsets taken from the run before. The
gates and the common node are fed through resistors alone, so once the tank
swings their period means follow the DC level, less the rectified drop, plus
a slope times the charge that has come through the feed resistor. A straight
line through the means against that charge gives the drop, and the node is
started that far above its level. The common node also passes charge to the
tuning node while the swing builds up, so the two are started apart by that
charge. A run is repeated from its own estimate until its start lies within
0.2 mV (gates), 1.5 mV (common node) and 0.5 mV (tuning node) of it, which
took 72 to 74 runs for the 64 points at tt. The divider and loop benches
still read their points with the probe and the 9 ns run.

**Gate start scattered in the probe.** The probe took the gates' drop from
their mean over 2 to 4 ns, which is not a whole number of periods, and the
start moved by up to 1.5 mV between neighbouring bands. With a gate pushing
of -915 MHz/V (vco_noise bench at tt, band 0) the frequencies scattered about
a smooth curve over the bands by 0.16 to 0.29 MHz rms at tt. The fitted start
uses whole periods, and the scatter is now 0.059 to 0.078 MHz rms. Most of
the point differences between the two benches (up to 0.8 MHz) are the former
scatter.

**Common node not settled at the top of the window.** The probe's start left
the common node up to 2.6 mV high in the 5 to 9 ns window at 0.77 and 0.80 V
(1.5 to 2.6 mV at 105 C), still falling, and with Kvco negative the read was
low. At 105 C the chained reads of 37d17bb there lie 0.2 to 1.3 MHz above the
former ones (0.5 MHz on average), with the common node within 1 mV of vtune.

**Estimate cycled at the top of the window.** At 0.77 and 0.80 V the common
node's estimate moved by about -1.3 times its start's error, so the plain
update alternated between two starts 15 mV apart, and band 15 at 0.80 V
stopped after five runs at tt. A repeated run now takes a secant step through
the last two tries, and the gain found there sets the start of the next band.

**Swing still building at ss and -40 C.** With the window fixed at 1.5 to
4.5 ns, the bench at slow and -40 C stopped in band 6 at 0.77 V after six
runs. The swing took about 2 ns to come within 1 % of its last cycle, against
1 ns at tt, the frequency still moved by 4 MHz within the window, and the
offset fit, which takes the swing as settled from 1 ns on, jumped between
starts 400 mV apart. Each run now finds the crossing after which its swing
stays within 1 % of its last cycle. The fit starts there and the window
0.5 ns later, and a run whose swing settles later than planned is repeated
with the later window.

**Extrapolated starts.** A start extrapolated from the two bands before
doubled the estimates' scatter and took more repeats, and across a change of
tuning voltage it used a point of the other voltage. Each band now starts
where the last run of the band before puts the settled offsets.

**Kicks closer than their settling.** With the retuned tank the vco_noise
bench stopped in band 15 at tt with fewer than two settled crossings after a
kick. Kicks go four cycles apart, and a kick at phase 0.98 followed by one at
phase 0 left 0.97 of a period between the end of the first kick's two
settling cycles and the next kick, which can hold a single crossing. A kick
whose phase falls below the one before it now goes one cycle later.

**Runs.** The vco bench at tt (``signoff sim``, schematic) gave the figures
below, before on d9f47b4 and after on 2408aa6. Each change is under 2.5 %
of its row's margin.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Change over margin
   * - Lowest frequency (27 C)
     - 3.31916 GHz
     - 3.31955 GHz
     - 0.22 %
   * - Highest frequency (27 C)
     - 3.94175 GHz
     - 3.94131 GHz
     - 0.16 %
   * - Least band overlap (27 C)
     - 39.62 %
     - 39.22 %
     - 1.4 %
   * - Least band overlap (-40 C, 105 C)
     - 35.83 %, 44.41 %
     - 36.06 %, 43.64 %
     - 0.9 %, 2.2 %
   * - Overlap between the thresholds (-40 C, 105 C)
     - 14.61, 21.97 MHz
     - 14.51, 21.82 MHz
     - 0.9 %, 0.8 %
   * - Drain peak (27 C)
     - 0.9052 V
     - 0.9055 V
     - 0.08 %
   * - Common-mode ratio, least (-40 C, 105 C)
     - 1.8913, 1.8976
     - 1.8913, 1.8974
     - 0.3 % at most
   * - Common-mode ratio, largest (-40 C, 105 C)
     - 2.0984, 2.1204
     - 2.0986, 2.1197
     - 0.8 % at most
   * - Gate coupling, least (27 C)
     - 0.92613
     - 0.92609
     - 0.13 %
   * - Bias node off its DC level, largest (27 C)
     - 2.31 mV
     - 0.60 mV
     -
   * - Frequency drift within the window, largest (27 C)
     - 0.48 MHz
     - 0.10 MHz
     -

The drift is now read over a 3 ns window in place of 4 ns. The bench's
ngspice runs took 3.9, 4.3 and 3.9 CPU minutes at 27, -40 and 105 C (72 to 74
runs), and the whole tt corner 12.3 CPU minutes, against 9.4 CPU minutes a
temperature before (27 and 105 C).

At slow and -40 C (f3a7823, which repeated a run settling 0.1 ns late) the
bench gave 3.32 MHz of overlap between the thresholds, against 3.50 MHz
before (row threshold_overlap, a listed miss), 19.50 % of band overlap, a
drain peak of 0.818 V, common-mode ratios of 1.815 to 2.016 and a gate
coupling of 0.941. It took 148 runs and 10.8 CPU minutes, more than the probe
reads. Only 5 of the 84 repeats came from a late swing. The others came from
estimates outside the 1.5 mV tolerance of their start. In the points
examined (bands 5 to 7 at 0.80 V) a free fit of the first run already agreed
with its start, so the charge slopes carried from run to run are the likely
cause. On 2408aa6 the same corner took 124 runs and 7.9 CPU minutes, with
3.34 MHz between the thresholds and 19.57 % of band overlap. This remains
open (vco_reruns).

**Phase noise on the retuned tank.** The vco_noise bench at tt (``signoff
sim``, schematic, 37d17bb) estimates -111.1 dBc/Hz at 1 MHz in band 0 and
-112.3 dBc/Hz in band 15, against -114 dBc/Hz, with the kick linearity at
1.098 (band 0) and the 1/f3 corner at 0.21 kHz (band 15). The gate bias
pushes the frequency by -915 MHz/V in band 0 (-806 MHz/V in band 15), and
Kvco at 0.575 V is -184 and -126 MHz/V. The sources in band 0 at 1 MHz, from
the same run, are listed below. These figures are estimates from simulated
sensitivities and device noise.

.. list-table::
   :header-rows: 1

   * - Source
     - dBc/Hz at 1 MHz
     - Share
   * - vcobias source, through the gates
     - -116.3
     - 30.1 %
   * - Varactor feed (5 k), through vtune
     - -118.5
     - 17.8 %
   * - Gate resistors (8 k each), through the gates
     - -119.2 each
     - 30.8 %
   * - Pair, at the tank nodes
     - -121.5
     - 10.2 %
   * - Coil
     - -121.7
     - 8.6 %
   * - Others
     -
     - 2.5 %

The bias resistors now make up 79 % of the total, against 96 % before the
retune. The vcobias share stays flat below the filter's 146 kHz pole, so it
sets the close-in noise and pulls the 1/f3 corner down to a fraction of a
kHz, where the flicker of the pair (its own corner 134 kHz) is far below it.
The tank-node sources alone give -117.8 dBc/Hz. The bench's ngspice runs took
4.8 CPU minutes at tt, 70 % of it in the unkicked and kicked runs, and no
part of it was cut.

1.20 Pump current from the Kvco at the lock point
-------------------------------------------------

icp was set from the chord's slope between the preset levels, while the
local Kvco of one band runs about 3.9:1 over the window, so the bandwidth
followed the lock point (design review, finding 11). With band 7 of the vco
bench at tt (``signoff sim`` of 8fca92f, schematic, 49.5 MHz/V at 0.35 V and
194 MHz/V at 0.80 V on a cubic through its four points) and the nominal
blocks of the closed-loop bench, the model's linearised response gave 0.36 MHz
at a lock point of 0.35 V (icp 9) and 1.46 MHz at 0.80 V (icp 8).

loop_gain now finds the lock point's place in the chord from the two counts
and the channel's count, and divides the target current by the local Kvco
over the chord's at that place, from a 9-point table in the package that
tools/kvco_shape.py generates from the vco bench's tuning curves. The model's
icp_code follows it bit for bit. On the same curves and blocks the bandwidth
is 0.69 MHz at 0.35 V (icp 26), 0.95 to 1.13 MHz from 0.38 to 0.77 V and
1.13 MHz at 0.80 V (icp 1), and the peaking at most 1.13 dB, against
1.68 dB. These figures come from the model's functions. The model bench's
sweep across the window held each channel's own icp at every lock point, so
it now moves the band's curve in frequency until N locks at each point and
takes the counts and icp on the moved curve, as a corner or temperature would
move it. The closed-loop logic bench (run of 0d864dc) passed its 10 cases.
The table must be regenerated once the sliced varactor lands.

The tank curves of the model are cubics carried 0.15 V past their points,
and at fast band 11's curve folded back above 0.80 V (3.521 GHz at 0.95 V
against 3.471 GHz at 0.80 V), so the bisection for a lock point over the
window and its reach saw no crossing and no spur was run. Carrying the
curves on along their end slopes fixed that, but moved the closed-loop logic
bench's gain_range case (cal_fail at gain 48980 rather than at GAIN_MAX), so
the curves stay as they were and the bisection brackets the window first.

1.21 Bench time of the divider, counter, oscillator noise and model benches
---------------------------------------------------------------------------

**Divider warm-up simulated twice.** Every divider trial ran a probe of 4 ns
and 2.2 divider cycles to find a div edge, and then a count run that repeated
the probe's span before its eight judged cycles. At 25 points an input cycle
the step cap set almost every step, so the cost followed the simulated time.
A trial is now one steered run. It stops on the first div edge after 2 ns,
after which the divider's cycles repeat to 0.2 ps, sets the swallow schedule
from that edge and resumes. The schedule's last change (0 to 1)
repeated its first and is dropped, so each of the six transitions between
swallow counts still runs once, in seven judged cycles. The step is now 20
points an input cycle, and a search step stops at a checkpoint after its first,
third or sixth cycle once a cycle is miscounted. The runs below are
``signoff sim`` runs of the divider bench (schematic), before on 8fca92f and
after on the cost3 branch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin, search steps
     - Prescaler and counters, cmlbuf
     - Time points of the trials
     - CPU time
   * - tt before
     - 37.5 %, all four count right
     - 1.942 mW, 2.047 mW
     - 50418
     - 202 s
   * - tt after
     - 37.5 %, all four count right
     - 1.943 mW, 2.048 mW
     - 23694
     - 93 s (113 s in an earlier run of the same code)
   * - slow before
     - 5 %, 4.715 and 4.322 GHz miscount, 4.125 counts right, 4.224 miscounts
     - 1.404 mW, 1.673 mW
     - 48043
     - 191 s
   * - slow after
     - the same
     - 1.403 mW, 1.673 mW
     - 16508
     - 71 s
   * - fast before
     - 37.5 %, all four count right
     - 2.464 mW, 2.320 mW
     - 50612
     - 229 s
   * - fast after
     - 37.5 %, all four count right
     - 2.464 mW, 2.321 mW
     - 23284
     - 106 s

At 20 points the div edges of the top trial moved by 1.2 ps. The bench's
report line of the delay from the tank's edge to the div edge read 607 ps
before and 463 ps after, because the buffered clock crosses within 0.3 ps of
the tank's zero crossing and the edge chain took the tank edge a period
earlier in four of the seven cycles. The tank edge may now lie up to a
quarter period after the clock edge, and the line reads 354 ps at tt and
234 ps at fast (486 ps before, a period more).

**Counter bench not cut.** The fcounter bench took 129 CPU seconds at tt
(``signoff sim`` on 8fca92f), 42 s a case. Its steps are set by the
truncation error, with a median of 3.8 ps against the 6.9 ps cap, and a
25-point cap stopped on "timestep too small" before (section 1.17). The
expected count comes from the oscillator cycles of the same run, so any
change of the run before the window closes moves count_err_max. The count
bits settle 2.5 ns after the window closes (14.1 ns in the channel case),
but the counter still draws 76 uW at 14 ns and 15 uW from 15 ns on, so the
read and the idle power window were left where they are.

**Oscillator noise bench not cut.** At tt each band took 4 s in each of
the cycle, gate and tune runs, 19 s in the unkicked run, 20 s in the kicked
run and 4 s in the noise runs (118 CPU seconds in all, ``signoff sim`` on
8fca92f). With 50 points a cycle in the kick runs and a 5 ps cap in the short
runs the bench took 97 s, since the truncation error then set the step in
the kick runs (15228 time points against 23229). The phase noise moved from
-111.1 and -112.3 to -111.0 and -112.1 dBc/Hz, the corner from 0.2066 to
0.2456 kHz and kick_linearity from 1.098 to 1.233, so the change was not
kept. The kick runs cannot change at all without moving kick_linearity by
several hundredths (see below), and the corner, set by a Gamma_dc of about
1 % of Gamma_rms, moves by tens of per cent with any change of the kick
runs' numerics.

**Kick period from half cycles.** The ISF reading took the period as twice
the median of the half periods before the first kick. The tank's half
periods are unequal (131.1 and 124.6 ps in band 0 at tt), so the period came
out 2.5 % long or short with the parity of the crossings, and every ISF value
and phase with it. It is now the median of whole periods. Read again on the
runs of 8fca92f at tt, the ISF's rms in band 15 rose from 0.356 and 0.404 to
0.358 and 0.406 rad/pC, the phase noise stayed at -111.1 and -112.3 dBc/Hz and
the corner moved from 0.2066 to 0.1681 kHz, while band 0 had the right parity.

**Kick linearity read in the kick's own transient.** The shifts that the
ratio compares are read 2 to 4 cycles after each kick. A single 10 fC kick
on a at phase 0.5 (band 15 at fast, 100 points a cycle, schematic) moved the
crossings by 102 to 108 fs in that span and by 110 to 114 fs from 6 to 8.5
cycles, while 20 fC gave 226 to 231 fs and then 225 fs. The ratio is 1.06 to
1.10 where the bench reads it and 0.99 to 1.02 three cycles later. In the
bench's own kick sequence the ratio at that phase and corner was 1.109, and
1.093 with 200 points a cycle, 1.128 with 5 fC kicks, 1.133 with 20 ps kicks
and 1.117 with the base kick's ISF interpolated to the double kick's measured
phase. In band 0 at tt it went from 1.098 to 1.069 with an unkicked run that
carries zero-charge copies of the kicks (the same breakpoints) and to 1.079
with cubic crossings. The ratio's excess is therefore not the read noise of
the crossings. A read after the transient needs kicks about eight cycles
apart, which doubles the kick runs, so it was not made. The same early read
may leave the ISF itself a few per cent off.

**Model bench.** The model's own Python took 32.6 CPU seconds at tt, most of
it in scipy calls on one vtune at a time (the tank's curve, its derivative
rebuilt on every call and the clip bounds searched on every call). These
are now read point by point in plain floats, with the same interval search
and sum of powers as scipy's, and a lock run without restarts reuses the
run with them when that run never restarted. Every figure and note of the
``signoff sim`` run at tt on 8fca92f came out the same, and the Python took
14.4 s. The bench's block runs were not cut: the 17 tank points (probe and
settled run each, 60 to 64 s), the DTC's nine codes (15 to 18 s), the pump
(8 s) and the passives (1 s) give the model its inputs, and the sampler
measurement (188 to 190 s) belongs to the sampler's own code. The bench took
315 CPU seconds before and 290 after, 125 and 102 s without the sampler.

1.22 DTC memory and sweep cost
------------------------------

The runs of this section are schematic runs at slow unless stated. The
diagnostic runs step the sweep deck through codes 0, 1, 510, 1, 0, 511 and
0 and save the ramp, the plates and the reset. The runs of 23 codes use the
list 0 to 7, 254 to 257, 509 to 511, 0, 1, 510, 1, 384, 127, 383 and 128.
After the fix, both kinds of run used a draft of the clamp below with
smaller drain areas, so their delays differ from the final netlist by
about 0.5 ps but agree among themselves.

**Plate charge set by a race.** The reset that grounds the floating plates
ended a gate delay after pg fell, 0.41 ns at slow, when the pull-up had
already lifted the ramp past mid-rail. Each floating plate therefore kept a
charge set by the ramp's level at that moment, and that level depended on
the ramp left over from the previous code. The large bank discharges slowly
through the ramp nmos, so after code 510 the ramp was still 6.8 mV up at the
falling edge, against 1.4 mV after code 0. Code 1 then found its floating
plates 2.2 mV lower before its edge (0.4491 against 0.4513 V on bit 8) and
read 0.111 ps later in the diagnostic run.

**Fix.** rst now ends when nd1 falls, one delay stage before pg, and an 8 um
clamp holds the ramp at ground while rst is high. The ramp is back at ground
within a microvolt by the falling edge, and every floating plate starts the
pull-up with the same small charge, left by the fall of rst (about -1.7 mV),
whatever the previous code. In the diagnostic runs the change of code 1 after
code 510 fell to 0.0024 ps at slow and 0.0010 ps at fast, and that of code 0
after 511 to 0.0003 and 0.0037 ps (0.111, 0.013, 0.110 and 0.009 ps before).
The floating plates now rest near 0.98 V before an edge instead of 0.45 V
and no longer go below ground as the ramp falls, which changes the load of
their junctions on the ramp. The delay at code 0 fell by about 20 ps at
slow, the range grew, and the bow rose at slow and fell at fast. The bench
figures are in the last note of this section.

**Resolution check missed at the former limit.** With the new reset the
bench at slow stopped on its own check, since codes 0 to 2 read 0.053 ps
later than with the 1 ps step cap (signoff sim of dtc on eef879c). The
sweep and the order rerun now run at trtol 0.005, for about a fifth more time
points (25717 against 21203 in runs of 23 codes), and the check then reads
0.0287 ps (last note).

**Sweep cost not cut.** The table compares runs of 23 codes at other
settings with a run at a 1 ps step cap, reltol 1e-6 and trtol 0.5 (189702
time points). Every run has 24 cycles, and its time points include the
rejected ones.

.. list-table::
   :header-rows: 1

   * - Settings
     - Time points
     - Largest change from the 1 ps step cap
   * - trtol 0.003
     - 29712
     - 0.023 ps
   * - trtol 0.01 (former sweep)
     - 21203
     - 0.058 ps
   * - trtol 0.03
     - 15380
     - 0.145 ps
   * - trtol 0.1
     - 10550
     - 0.352 ps
   * - trtol 1
     - 4605
     - 5.79 ps
   * - trtol 0.01, chgtol 1e-13
     - 11152
     - 0.278 ps
   * - trtol 1, chgtol 1e-18
     - 22111
     - 0.241 ps
   * - reltol 1e-2, trtol 1e-3
     - 21211
     - 0.067 ps

The error is a lag that falls from about 0.05 ps at the low codes to 0.03
ps at the high ones, with about 0.005 ps of scatter at trtol 0.01. At trtol
0.1 the reference buffer's output (clk_ref) is already 0.01 to 0.25 ps off
and each later stage (nb, ramp, n3, n4, ref_d) adds as much again, so no one
edge or window sets it. Reading the crossings is not the limit, because the
1 ps run resampled at 10 ps moves its output crossings by at most 0.006 ps.
A tight limit only around each rising edge would need the limit changed
within the run, but in these runs an option command followed by resume
restarted the transient from its operating point, both in a batch deck with
its own .tran line and in a steered interactive run. That was not taken
further, and the sweep keeps one limit throughout.

**Bench runs.** The table below compares the dtc bench (signoff sim,
schematic, four parts, one or two ngspice runs at a time) before the fix on
8fca92f with the fixed DTC on df832f0. CPU seconds are those of this
machine, on which the bench before the fix took 1002 s at slow against
about 44 minutes in the whole sign-off run. One transient over every code
at slow on df832f0 (1184 CPU seconds) matched the parts to 0.0001 ps at 208
codes, and 6 codes moved by more than 0.01 ps (largest 0.0175 ps at code
307, 0.003 ps rms), against 26 codes and 0.029 ps before the fix. Its
largest step and range differ from the parts by 0.0088 and 0.0074 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, before
     - slow, after
     - fast, before
     - fast, after
   * - Largest step (step_max_ps)
     - 2.4062 ps
     - 2.4714 ps
     - 0.9603 ps
     - 0.9952 ps
   * - Range (range_ps)
     - 1002.44 ps
     - 1024.81 ps
     - 385.55 ps
     - 399.91 ps
   * - Mean step and bow
     - 1.9617 and 0.3809 ps
     - 2.0055 and 0.9322 ps
     - 0.7545 and 0.6531 ps
     - 0.7826 and 0.2768 ps
   * - Delay at code 0 (delay0_ps)
     - 669.45 ps
     - 649.78 ps
     - 349.93 ps
     - 336.40 ps
   * - Change after a far predecessor (predecessor_ps)
     - 0.0987 ps
     - 0.0111 ps
     - 0.0117 ps
     - 0.0049 ps
   * - Change with a 1 ps step cap (resolution_ps)
     - 0.0498 ps
     - 0.0287 ps
     - 0.0220 ps
     - 0.0118 ps
   * - Sweep, order and fine CPU time
     - 858, 18 and 126 s
     - 1073, 28 and 118 s
     - 959, 21 and 112 s
     - 1102, 30 and 99 s

**Reset change taken out.** In the whole sign-off run of 10d82fe (clean
clone) the sampler bench's operating point failed in 3 of its 10 mismatch
samples at tt (samples 6, 8 and 9: gmin and source stepping failed, "timestep
too small" at the first time point). The same deck of sample 6 found its
operating point with the former DTC and failed with the new one, whatever the
PFD held. The clamp and the reset taken from nd1 close a loop from the ramp
through the output stages and rstb back to the ramp, which gives the operating
point more than one solution. The DTC is back to the former reset and the sweep to
its former limit (trtol 0.01), so dtc_memory stands open at slow again (0.099 ps) until the reset is made
without that loop, for example with the clamp released from a node that the
ramp does not drive, or with an operating point the benches set by .nodeset.

1.23 Sampler bench cost
-----------------------

**Where the time goes.** One mismatch sample at tt (sample 1, steered run of
8fca92f) simulated 20 reference cycles over 164 ns: the warm-up and place
cycles, seven trim probes, two charge cycles at -64 and +64 ps, seven halvings
at mid code and two cycles at the nulling code. It took 23142 accepted and
7366 rejected time points (24 %) and 95858 Newton iterations, and 240 of its
274 CPU-seconds went to device evaluation. The step lies between 3 and 10 ps
almost everywhere. The prescaler-rate clock's 14 edges a cycle and the
counters' settling after each one set about 85 % of the time points: over
30 ns, a copy of the deck with the reference held still took 3344 points and
one with the clock held still 1141. The cost therefore follows the number of
cycles, about 13 CPU-seconds each on this machine.

**Tolerances tried.** On a 46 ns copy of the deck (sample 1), chgtol 1e-17 saved
10 % and moved skews by 0.1 ps and pulse widths by 0.3 ps, reltol 2e-3 saved
16 % and moved skews by 0.36 ps and widths by 0.9 ps, abstol 1e-9 saved 8 %
and moved widths by 0.6 ps, and gear integration took 38 % longer. None is
used.

**Place from the warm-up cycle.** The reference path's first edge after the
operating point is 79 ps slower than later ones, which is why a place cycle
followed the warm-up cycle. A ref pulse at 1 ns in the start now settles the
path, so the warm-up cycle places div. Its edge is still about 0.7 ps slow,
and every later cycle is placed from the skew of the one before. The pulse
holds up high until the first div edge, and the pump then leaves 0.18 and
0.04 fC more net charge in the next two cycles, so the charge line starts with
the third probe cycle (the model bench's run adds one cycle at mid code for
the same reason).

**Search from the arbiter's imbalance.** Within a few ps of the balance point,
gdiv - gref read 0 to 80 ps after the mean of the arbiter's two input
crossings is a straight line in the input skew at the arbiter (diva - refa),
and its zero lies within a few tenths of a ps of where the bit changes (a
cycle that close may still be balanced at 80 ps). Since the trim acts ahead of the
arbiter, that zero lies at nearly the same input skew for every code (about
1 ps apart at codes 12 and 32 in sample 1), so the probe cycles at other
codes help to place the first search cycle. Each search
cycle is placed 0.28 ps (0.4 of the resolution) beyond the point interpolated
between the nearest cycles either side, on the side of the wider part of the
bracket, and the step doubles while cycles land on one side. A pair is
interpolated at the latest read at which both stay within 0.25 V, and only if
that holds 5 ps after the mean crossing or later, since pairs tens of ps apart
are far from a straight line there (the model bench's run of ae7dfe9 crept
through ten search cycles from such a pair). Otherwise the bracket is halved. The decision
point is then interpolated between the bracket's ends, or taken at the
bracket's centre where their reads do not change sign, and the bracket holds
it within 0.7 ps at mid code and 1.2 ps at the nulling code, as before.

**Result.** The figures of two samples of the old circuit are listed below
(schematic, tt, `signoff sim` with two samples; before: 8fca92f, after: the
bench of 25ad682). Every figure in ps lies within 0.5 ps of the one before.
The largest moves follow the decision point, which moved by 0.40 ps in
sample 1, where the old bisection's 0.50 ps bracket ended at 19.56 ps and
the new run's bits and imbalance put the point at 19.71 ps. Between two runs
whose cycles differ, the time steps differ and edges move by 0.1 to 0.3 ps.

.. list-table::
   :header-rows: 1

   * - Figure
<<<<<<< HEAD
     - slow, before
     - slow, after
     - fast, before
     - fast, after
   * - Largest step (step_max_ps)
     - 2.4062 ps
     - 2.4714 ps
     - 0.9603 ps
     - 0.9952 ps
   * - Range (range_ps)
     - 1002.44 ps
     - 1024.81 ps
     - 385.55 ps
     - 399.91 ps
   * - Mean step and bow
     - 1.9617 and 0.3809 ps
     - 2.0055 and 0.9322 ps
     - 0.7545 and 0.6531 ps
     - 0.7826 and 0.2768 ps
   * - Delay at code 0 (delay0_ps)
     - 669.45 ps
     - 649.78 ps
     - 349.93 ps
     - 336.40 ps
   * - Change after a far predecessor (predecessor_ps)
     - 0.0987 ps
     - 0.0111 ps
     - 0.0117 ps
     - 0.0049 ps
   * - Change with a 1 ps step cap (resolution_ps)
     - 0.0498 ps
     - 0.0287 ps
     - 0.0220 ps
     - 0.0118 ps
   * - Sweep, order and fine CPU time
     - 858, 18 and 126 s
     - 1073, 28 and 118 s
     - 959, 21 and 112 s
     - 1102, 30 and 99 s
>>>>>>> dtc3
=======
     - Sample 1, before
     - Sample 1, after
     - Sample 2, before
     - Sample 2, after
   * - Decision point at mid trim (offset_ps)
     - 19.31 ps
     - 19.71 ps
     - 32.93 ps
     - 32.90 ps
   * - Zero net charge (zero_charge_ps)
     - -37.95 ps
     - -37.97 ps
     - -38.20 ps
     - -38.24 ps
   * - Gap at mid trim (offset_gap_ps)
     - 57.26 ps
     - 57.68 ps
     - 71.14 ps
     - 71.14 ps
   * - Trim shifts at codes 0 and 63
     - -93.30, +82.49 ps
     - -93.23, +82.50 ps
     - -87.15, +77.10 ps
     - -87.16, +77.09 ps
   * - Reach left beyond the gap (trim_margin_ps)
     - 36.04 ps
     - 35.55 ps
     - 16.01 ps
     - 16.02 ps
   * - Nulling code, gap measured there
     - 12, -0.47 ps
     - 12, -0.77 ps
     - 6, +0.74 ps
     - 6, +0.90 ps
   * - PFD reset with aligned inputs
     - 527.83 ps
     - 527.71 ps
     - 527.66 ps
     - 527.68 ps
   * - Cycles after the place cycle
     - 18
     - 16
     - 18
     - 14
   * - CPU time
     - 276 s
     - 233 s
     - 274 s
     - 200 s

Four later changes (27a5b72, fa54943, ae7dfe9 and 95b49f9) move only where
search cycles are placed. With the trim's sense reversed (section 1.24) the bench no
longer runs on the old cell, so they were not rerun on it. Over the ten
samples of the new cell (ae7dfe9) a sample took 14 to 18 cycles after the
place cycle and 72776 to 91971 Newton iterations (mean 81000, against 95858
and 95966 before), or 216 to 330 CPU-seconds with the machine more loaded.

**Model bench's run.** The model bench's short run (decision point at mid
code within 1 ps, PFD balance, reset, zero net charge and trim step) was
read from `signoff sim` of the model bench at tt, stopped once those figures
were printed. Before (8fca92f) it gave 26.62, 19.11, 541.1 and -41.12 ps and
2.74 ps a code over 14 cycles in 178 s of wall time. With the bench of 25ad682
on the old cell it gave 27.02, 19.12, 541.1 and -41.07 ps and 2.74 ps a code
over 10 cycles in 150 s (53773 Newton iterations). On the new cell (ae7dfe9)
it gave -46.30, 19.36, 541.2 and -40.79 ps and 2.71 ps a code, but crept
through ten search cycles (81724 iterations). With 95b49f9 the same figures
(a decision point of -46.31 ps) came from four search cycles, 10 cycles in
all, in 147 s (53868 iterations).

**Still short of the aim.** The seven probes and two charge cycles are nine of
the 15 to 19 cycles that remain, and each costs about 13 CPU-seconds on a
lightly loaded machine, so the cost fell by about 15 % on average, not to a
quarter. The aim of about 3 CPU-minutes a sample under the whole sign-off
run's load (where the old bench took about 12) is not met. Fewer probe codes
would move the nulling code and the gap measured there, and the charge
line's ends at +/-64 ps set its zero, so neither was cut.

1.24 Balance trim sense and centre
----------------------------------

**Trim sense against the logic.** A bit at zero switched its unit's load onto
divn, so a higher code took load off the div path and moved the decision
point to later div edges. The logic's trim loop steps the code up on a
surplus of early decisions and expects a higher code to delay div (logic
package and logic description), so the loop would have run the code to an
end on the circuit. This was found by reading the RTL against the schematic,
not in a run, because the closed-loop logic bench runs on the model, whose
trim has the logic's sense. Each bit now drives its switch through a kit
inverter placed last in the cell, so a higher code adds load and code 32
holds 32 units. The inverters come ahead of the trim buffers and the pump in
the bench's deck, so every mismatch sample now draws new values for the pump.

**Trim not centred on the gap.** With the fixed copy of code 32 on refn, mid
code left the whole gap (+68.0 ps nominal, +49.6 to +92.0 ps over the
samples in the whole sign-off run of 657ee79), and code 0 fell short in two
samples. The copy now holds 6 of its 63 units, which takes about 71 ps off the
ref path at tt. A first try with 4 units on and the trim's old sense moved
samples 1 and 2 from +57.7 and +71.1 ps to -16.5 and -4.1 ps (27 units, about
2.7 ps each).

The ten mismatch samples at tt of the new cell are listed below (schematic,
`signoff sim` with ten samples on ae7dfe9). Every sample keeps 48 ps or more
of reach, so row sampler_trim_reach is met. The gap at mid trim runs from
-39.0 to +15.8 ps (mean -7.2 ps), and five samples lie outside +/-10 ps. The
decision point spreads over 17.7 ps, but zero net pump charge spreads over
43.9 ps, so row sampler_gap waits for the pump and the PFD.

.. list-table::
   :header-rows: 1

   * - Sample
     - Decision point
     - Zero net charge
     - Gap at mid trim
     - Reach left
     - Nulling code, gap there
   * - 1
     - -52.10 ps
     - -51.26 ps
     - -0.83 ps
     - 86.6 ps
     - 32, -0.84 ps
   * - 2
     - -39.67 ps
     - -32.07 ps
     - -7.60 ps
     - 73.6 ps
     - 29, +0.54 ps
   * - 3
     - -50.35 ps
     - -16.38 ps
     - -33.97 ps
     - 54.4 ps
     - 21, -1.67 ps
   * - 4
     - -44.71 ps
     - -44.98 ps
     - +0.27 ps
     - 84.6 ps
     - 32, +0.27 ps
   * - 5
     - -49.21 ps
     - -31.93 ps
     - -17.28 ps
     - 71.9 ps
     - 26, +1.00 ps
   * - 6
     - -57.39 ps
     - -18.37 ps
     - -39.01 ps
     - 48.1 ps
     - 19, -1.58 ps
   * - 7
     - -41.19 ps
     - -32.06 ps
     - -9.13 ps
     - 73.9 ps
     - 29, -1.22 ps
   * - 8
     - -42.99 ps
     - -49.89 ps
     - +6.90 ps
     - 76.2 ps
     - 35, -1.74 ps
   * - 9
     - -44.47 ps
     - -60.32 ps
     - +15.85 ps
     - 67.6 ps
     - 38, -0.49 ps
   * - 10
     - -41.27 ps
     - -54.23 ps
     - +12.96 ps
     - 69.3 ps
     - 37, -0.52 ps

The trim's step is 2.58 to 2.81 ps a code over the samples, so the logic's
constants are unchanged. Note that a div edge that reaches the arbiter
40 ps or more after ref is itself delayed by about 1 ps (178.35 against
177.31 ps at code 32 with div 64 ps late, sample 1 of the old cell). At zero
skew this now holds for codes 32 and above, so the shift at code 0 reads
about 1 ps high, where the old cell's code 0 read about 1 ps low.
>>>>>>> samp3

1.25 Loop bench run time
------------------------

**Where the time goes.** Every whole-deck run of the loop bench is limited by
its truncation error, not by its maximum step. ngspice cuts the truncation
limit (trtol) from 7 to 1 in any deck that holds an XSPICE device ("Reducing
trtol to 1 for xspice 'A' devices" in each log), and the modulator's bridges
and d_cosim are such devices. The whole deck therefore takes about 148 points
an oscillator period (mean step 1.89 ps, 98.6 % of the steps under 3 ps),
spread nearly evenly over the period, while the oscillator's own decks, which
hold no XSPICE device, take about 74. Only 5 % of the points lie within
100 ps of a divider or ref_d edge, and device evaluation is 83 to 85 % of the
CPU. The settling run holds its 20 ps maximum step nearly throughout
(see 1.8). The following table gives ngspice's rusage figures (`rusage all`,
now in every transient of the bench) from the signoff sim run of the loop
bench at tt on 42de278 (schematic).

.. list-table::
   :header-rows: 1

   * - Run
     - Span
     - Timepoints
     - Rejected
     - Iterations a point
     - CPU
   * - Whole deck, one start run
     - 19 ns
     - 11118
     - 9.2 %
     - 3.05
     - 155 s
   * - Whole deck, ten-cycle run (sign)
     - 98 ns
     - 57402
     - 8.9 %
     - 3.05
     - 819 s
   * - Oscillator, divider and output buffer (first warm-up run)
     - 60 ns
     - 15784
     - 8.6 %
     - 3.28
     - 45 s
   * - Detector on the behavioural oscillator (settling run)
     - 2 us
     - 106847
     - 1.7 %
     - 3.07
     - 712 s

Short runs of the same deck over its first 7 ns, from the held state of that
run's first start run, show what sets the step. They are listed in the next
table with ngspice's transient analysis time.

.. list-table::
   :header-rows: 1

   * - Deck
     - Timepoints
     - Rejected
     - Analysis time
   * - Whole deck as run
     - 4149
     - 9.1 %
     - 58 s
   * - Maximum step 10 ps in place of 5 ps
     - 4149
     - 9.1 %
     - 50 s
   * - Modulator and bridges left out, static code levels
     - 1958
     - 11.2 %
     - 30 s
   * - Modulator's outputs unloaded
     - 4149
     - 9.1 %
     - 45 s
   * - Modulator's inputs from ideal sources
     - 4157
     - 9.1 %
     - 57 s
   * - Whole deck with `set xtrtol=7`
     - 2020
     - 12.2 %
     - 31 s

**Truncation limit of 7 moved the figures.** With `set xtrtol=7` in the
whole-deck runs (signoff sim at tt on 944667c) the start runs, the ten-cycle
runs and the whole bench took 189, 714 and 1899 CPU-seconds, against 612,
1492 and 3102 at the limit of 1 (42de278). The oscillator then ran about
710 ppm slower at the same vtune, so the loop locked 14.6 mV lower (0.6765
against 0.6910 V), and the figures moved by more than a cut may move them:
static_offset_ps -36.65 against -34.01 ps, split_worst_ps 2.32 against
2.89 ps and start_ppm 8.39 against 9.87 ppm. Counts, pump signs,
lock_misses (0) and power (14.42 against 14.43 mW) held. The limit stays at
1, and the bench now fails a whole-deck run whose log does not report it.

**Last start run runs on.** The start run that meets its criteria is the
first part of the ten-cycle run at N 28.5, so each start run is now a
steered ngspice run that stops for the start's reading, and the one that
meets the criteria runs on to the end of the ten cycles. This saves one
start run (155 CPU-seconds at tt). The stop added 3 timepoints to a 200 ns
test deck, and at tt (42de278) the run gave split_worst_ps 2.89 ps,
static_offset_ps -34.01 ps and start_ppm 9.87 ppm, against 2.91 ps, -34.0 ps
and 9.8 ppm in the whole sign-off run of 657ee79.

**Start read over the counted cycle.** The start runs read the oscillator's
frequency from 3 ns to their end, while start_ppm is read over the first
counted cycle, and the oscillator still drifts by about 10 ppm between the
two (at tt the last start run read -0.1 ppm and the first counted cycle
-9.9 ppm). The start runs now go on to the end of that cycle and read it
there, which makes each run about 20 % longer. At tt (signoff sim on
37877a7) four start runs were needed as before, the split run started
0.5 ppm off and the sign run 5.4 ppm, and the figures were lock_misses 0,
split_worst_ps 2.03 ps, static_offset_ps -33.84 ps and power 14.43 mW. The
bench took 3263 CPU-seconds (settling run 721, ten-cycle runs 1509, start
748, warm-up 211, fits 74), against 3102 on 42de278, so the CI cost of the
loop bench is not cut.

**Settling run not stopped early.** The settling run's error still drifts by
about 2.5 ps a microsecond at its end (-38.27 ps at 1.6 us and -39.20 ps at
1.97 us, tt), and settle_us is taken against the mean of the last 20 cycles,
so a shorter run moves it. Cut at 1.95 us the same run gives 1.482 us, and
at 1.7 us 1.274 us, against 1.530 us over 2 us. The run keeps its length,
and the drift stands in signoff/pending (settle_drift).

1.26 Four-slice varactor, not in this version
---------------------------------------------

The single varactor pair has its channels on the tank at the core rail, so
its inversion edge lies above the window and the window runs up its lower
flank (band 7 at tt: 57 to 221 MHz/V over 0.35 to 0.80 V, design review,
finding 11). A varactor of four inversion-mode pairs was designed in its
place and run in the vco bench alone. The pairs share the gate node nvar,
fed from vtune through the 5 k resistor as before. Each pair's channels are
coupled to the tank through MIM capacitors about 2.5 times the pair's largest
capacitance and biased through 20 k rppd from a tap at vss, a third and two
thirds of vcore, and vcore (a ladder of three 3.1 k sections, 0.6 pF on each
tap). The slices are 34 um at 0.4 um (tap vss), 10 um, 14 um and 56 um at
0.25 um a side, the end slices being largest because the swing spreads
every edge over about 0.5 V. The fixed capacitors went from 0.615 to 0.54 pF
a side to keep band 7 in place.

The table gives the vco bench's figures on the four slices (signoff sim at
tt, slow and fast, both temperature ends, schematic) against the single pair
in the whole sign-off run of 657ee79.

.. list-table::
   :header-rows: 1

   * - Figure
     - Single pair, worst
     - Four slices, tt 27 C
     - Four slices, worst
   * - Local Kvco ratio over the window, bands 0 and 15
     - 3.9 (band 7, tt)
     - 1.38
     - 1.57 (slow, -40 C), 1.53 (fast, -40 C)
   * - Least overlap between the window thresholds
     - 3.34 MHz (slow, -40 C)
     - 26.2 MHz
     - 23.4 MHz (fast, 105 C)
   * - Common-mode ratio
     - 1.815 to 2.198
     - 1.906 to 2.139
     - 1.823 to 2.216 (fast, 105 C)
   * - Kvco between the window ends
     - 86 to 196 MHz/V
     - 139 to 211 MHz/V
     - 128 to 229 MHz/V

The sum of the slices humps at 0.55 to 0.60 V, and at the cold corners the
bottom of the window falls further below the hump, so the ratio misses 1.5
there. Band 0 spans about 15 % more than before and the smaller fixed
capacitors leave the common mode less, which puts the common-mode ratio over
2.2 at fast. A varactor about 15 % smaller with part of the fixed capacitance
restored, and more weight at the window ends, is the next step. The bias
resistors load each side of the tank by about 10 k against about 230 ohm of
coil loss, and a hand estimate from the former noise breakdown puts the
phase noise in band 0 at tt about 1.4 dB worse, mostly from the higher
mid-window Kvco; no vco_noise run was made. The vco bench had to hold every
slice's channel nodes in its chained reads, and ngspice stalled with slice
1's channels held 8.0 to 9.7 mV above vss until a stalled run moved them by
2 mV. The four slices are not in circuits/vcocore.sp because the loop,
vco_noise, divider, fcounter, vco_start and model benches have not run on
them, and the loop bench's warm-up does not yet carry the slices' channel
nodes, which settle through 20 k in 5 to 10 ns.

2. Recorded runs of make targets
================================

**make fault-slip** (the loop bench at tt on a copy with the planted DTC-code
slip, schematic). The first two attempts gave no figures. The run of ee66a78
stopped when its ten-cycle run at N 28.5 reached the 1800 s time-out of one
ngspice run, and the run of 282b831 reached the bench's 120-minute limit,
because both shared the machine with a whole CI run, the second at the
lowest priority. The third attempt, made on the working copy that followed
3c7da00 and finished in 51 minutes, caught the fault: lock_misses 39,
lock_tt missed. At N 28.5 every cycle that takes the swallow count (29) met
its DTC code one cycle early, and its error lay 266 to 278 ps (about one
oscillator period) below the static offset. The cycles counted 28 drifted up
to 10.6 ps above it as the loop pulled, so 7 of 10 cycles fell outside 3 DTC
steps. The modulator's log was off the reference model in 32 steps, and the
first counted cycle was 24.7 ppm off the channel (row lock_start missed).
Counts and pump signs stayed right, because the slip moves the reference
edge, not the count.

**make lock-corners** (the loop bench's ten-cycle runs at slow and fast,
schematic, each corner alone with `signoff sim`). The first attempt at each
corner was made on the working copy of d549e1b, while other benches shared
the machine.

- At slow the loop met every check: lock_misses 0, no miscount in 20 cycles,
  no wrong-sign charge in 10, and at N 28.5 the raw error stayed within
  4.57 ps of the static offset (-53.6 ps) against 3 DTC steps of 1.96 ps
  (5.87 ps). The first counted cycle was 7.7 ppm off the channel, although
  the third start run had ended 10.1 ppm off, which is why a fourth start
  run is now allowed. Power was 11.4 mW. The ten-cycle runs took 37
  CPU-minutes and the whole bench about 94.
- At fast the loop missed twice: lock_misses 2, because two cycles at N 28.5
  lay 2.61 and 2.46 ps above the static offset (-26.2 ps) against 3 DTC steps
  of 0.757 ps (2.27 ps). The errors crept up by about 0.3 ps a cycle from a
  start 12.9 ppm off the channel (row lock_start, 10 ppm), while the last
  start run had read 2.9 ppm over its own window. Counts and pump signs were
  right. The ten-cycle runs took 67 CPU-minutes and the whole bench about
  128.

The frequency that the start runs read over their short window does not
match the first counted cycle's by about 10 ppm at fast. The start's
criterion must be read over the counted cycle itself before the fast corner
can pass.

A second run at fast was made with `signoff sim` on 37877a7, after the start
runs began to read the oscillator over the first counted cycle (section 1.25).
Three start runs were needed, and the loop met every check: lock_misses 0,
no miscount in 20 cycles, no wrong-sign charge in 10, and at N 28.5 the
error stayed within 1.29 ps of the static offset (-25.48 ps) against 3 DTC
steps of 0.757 ps (2.27 ps). The first counted cycle was 2.7 ppm off the
channel in the run in lock and 3.9 ppm in the run started 20 ps off. Power
was 17.05 mW and settle_us 1.7216 us. The bench took 3028 CPU-seconds
(settling run 743, ten-cycle runs 1389, start 590, warm-up 241, fits 65),
with about five other ngspice runs on the machine, where the bench at tt took
3263. At slow only the settling run was made on this version (CI
configuration, signoff sim on 7614224): settle_us 1.1222 us in 848 CPU-seconds.

**make crossings** (each block's shortest bench once at ss, -40 C, 1.14 V and
at ff, 105 C, 1.14 V, schematic, no mismatch samples; their table is the
crossing runs' table). The first run, on the working copy of 3ce889c, found
three blocks that stop working or miss a row at ss and -40 C:

- The divider, driven by the tank's own waveform (drain peak 0.80 V), counts
  wrong already at the oscillator's top (margin -10 % against 10 %).
- The frequency counter is 2.18 counts off against 1 over its one-cycle
  window.
- The bands overlap between the window thresholds by 2.45 MHz against 3.9,
  as at the slow corner's own -40 C point.

At ff, 105 C and 1.14 V the dtc bench stopped on its own resolution check,
because its delays moved 0.085 ps between the sweep's time step and a 1 ps
step cap against the 0.05 ps it allows, so it printed no DTC figure there.
Every other row judged at that crossing was met. The misses stand in
signoff/pending under crossings.
