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

1.9 Balance trim and pump range
-------------------------------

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
