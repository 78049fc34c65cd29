# assay-tank

assay-tank is a fractional-N clock synthesizer IP on IHP SG13G2 for the
sampling clock of a high-speed ADC. It multiplies a 125 MHz reference to 3.50
to 3.675 GHz (N from 28.0 to 29.4) with a Class-D/F2 LC oscillator, whose
centre-tapped coil and single-ended tank capacitors place the common-mode
resonance at twice the carrier, so the second-harmonic current no longer turns
flicker noise into close-in phase noise. A first-order delta-sigma modulator
dithers the divider between 28 and 30, and a 9-bit DTC on the reference path
delays each reference edge by the modulator's residue, so the detector sees
nearly aligned edges. The loop bandwidth is 1 MHz. The supply is 1.2 V +/-5 %
over -40 to 105 C.

## 1. Block diagram

The diagram shows the blocks of this release. The vtune window comparator
(vtwin) and the frequency counter (fcounter) are built and have their own
benches, but are not joined in circuits/synth.sp yet. The logic (sequencer,
band search, lock detection, registers, modulator, LMS and balance trim) is
built in rtl/ and described in doc/logic.rst, but the loop runs only its
modulator so far, with static registers. The regulators come later.

The ibias pin takes 20 uA from a current source to vdd, and vref is 0.40 V
through at most 1 kohm, as in every bench. The pump current, and with it the
loop bandwidth, scales with vref, while ibias sets the CML buffers' tails.

```
 ref_in 125 MHz -->[refbuf]--+--> clk_ref (logic)
                             |
                           [dtc 9 b] <--- code[8:0] ------------------+
                             | ref_d                                  |
                  +----------+----------+                             |
              [pfd, release]       [arbiter, trim[5:0]]   --> early --+--[modulator,
   pump_enable -->| up dn              [far arbiter, +10 units] --> far -+   registers]
               [cp, icp[5:0]]            |                            |
                  |                      |                            |
              [filter, preset] -- vtune  |                            |
                  |                      |                            |
 vcore --> [coil + vcocore + capbank] <-- band[3:0] -------------------+
                  |   |                  |                            |
                  |  [cmlbuf]-->[TSPC 4/5]-->[counters P=7, S 0..2] <--+ s[1:0]
                  |       (both held by the pfd's run until a ref_d edge)
                  |
                 [cmlbuf]-->[outbuf]--> clk_out (150 fF)
```

## 2. Results

Every figure below is from the schematic; no block is drawn or extracted yet.
Unless the Run column says otherwise, it comes from the whole sign-off run
(`.ci/run`) of commit ecc3a96 on a clean clone on 2026-12-22, with the
typical-corner value and the worst over the corners that the row is judged
at. Loop figures marked model come from the phase-domain model fed by block
runs on the schematic. Random jitter is not estimated yet. The oscillator's
phase noise is an estimate from the simulated ISF and device noise on the
schematic. The pending list (signoff/pending) says which rows are not met or
not built.

| Figure | At tt | Worst (where) | Limit | Bench (run) |
|---|---|---|---|---|
| Lowest frequency reached | 3.279 GHz | 3.388 GHz (fast) | at most 3.50 GHz | vco (`signoff sim` of e603ee7) |
| Highest frequency reached | 3.856 GHz | 3.763 GHz (slow) | at least 3.675 GHz | vco (`signoff sim` of e603ee7) |
| Least band overlap | 35.9 % | 31.6 % (slow) | at least 10 % | vco (`signoff sim` of e603ee7) |
| Least band overlap at both temperature ends | 34.1 % (-40 C) | 29.2 % (slow, -40 C) | at least 10 % | vco (`signoff sim` of e603ee7) |
| Least overlap between the window thresholds | 9.08 MHz (105 C) | 7.10 MHz (slow, 105 C) | at least 3.9 MHz | vco (`signoff sim` of e603ee7) |
| Drain peak of the core pair | 0.82 V | 0.92 V (fast) | at most 1.32 V | vco (`signoff sim` of e603ee7) |
| Gate peak of the core pair | 1.19 V | 1.26 V (tt and slow, -40 C) | 1.32 V device rating, no row | vco (`signoff sim` of e603ee7) |
| Common-mode resonance over the carrier with the pair biased, bands 0 and 15 at both window ends | 1.911 to 2.038 | 1.872 (slow, 105 C), 2.086 (fast, -40 C) | 1.8 to 2.2 | vco (`signoff sim` of e603ee7) |
| Gate swing over drain swing of the core pair, least | 0.924 | 0.911 (fast, -40 C) | at least 0.9 | vco (`signoff sim` of e603ee7) |
| Kvco over the bands, between the window ends | -99.5 to -150 MHz/V | -92.5 to -154 MHz/V over the corners and temperatures | | vco (`signoff sim` of e603ee7) |
| Local Kvco over 0.35 to 0.80 V, largest over smallest 50 mV slope, bands 0 and 15 | 1.170 | 1.450 (slow, 105 C) | at most 1.5 (project row) | vco (`signoff sim` of e603ee7) |
| Oscillator phase noise at 1 MHz, worse of bands 0 and 15 (estimate from ISF and .noise) | -114.0 dBc/Hz (band 0) | -112.0 dBc/Hz (slow, band 15), missed | at most -114 dBc/Hz (project row, jitter budget) | vco_noise (`signoff sim` of f014fcf) |
| Gate bias network's share of the phase noise at 1 MHz (estimate) | 5.4 % | 6.4 % (slow) | at most 10 % (project row) | vco_noise (`signoff sim` of f014fcf) |
| Oscillator FoM, worse band (estimate) | 180.3 dB | 177.5 dB (slow) | at least 185 dB in the plan, no row | vco_noise (`signoff sim` of f014fcf) |
| Phase shift of a 20 fC kick over twice that of 10 fC, farthest from 1 | 0.991 | 1.014 (fast) | 0.9 to 1.1 | vco_noise (`signoff sim` of f014fcf) |
| Oscillator 1/f3 corner against the tank and pair floor, pair flicker by the worse count (estimate) | 43.2 kHz | 52.2 kHz (slow) | at most 300 kHz (stretch 150 kHz) | vco_noise (`signoff sim` of f014fcf) |
| Start-up from rest | 6.00 ns (105 C) | 7.76 ns (slow, 105 C); 1.70 ns the quickest | at most 50 ns | vco_start (`signoff sim` of e603ee7) |
| Divider margin above the oscillator's top, driven by the tank's own waveform | 37.5 % (the search's ceiling) | 10.0 % (slow, on the search's 2.5 % grid); 12.5 % at slow and -40 C | at least 10 % | divider (`signoff sim` of ff2a636 at each corner) |
| Miscounted divider cycles at 3.50, 3.60 and 3.675 GHz, swallow counts 0 to 2, driven by the tank's own waveform | 0 | 0 (slow at -40 C, and every corner) | 0 at slow and -40 C (project row) | divider (`signoff sim` of ff2a636 at each corner) |
| DTC largest step | | 2.41 ps (slow) | at most 3 ps | dtc (CI) |
| DTC range over 511 steps | | 385.5 ps (fast) | at least 315 ps | dtc (CI) |
| DTC mean step and bow | 1.19 ps and 0.39 ps | 1.96 ps and 0.38 ps (slow), 0.75 ps and 0.65 ps (fast) | bow 1.2 ps | dtc (CI at slow and fast; tt from `signoff sim` with the single sweep) |
| Pump up/down mismatch over the window, 10 mismatch samples | 0.939 % (nominal) | 3.29 % (sample 9); samples 4 and 7 give no value, pending | at most 5 % | cp (whole sign-off run of 3f5ebca; samples 4 and 7 from that of f8a1609) |
| Filter preset error from 0 V and vdd | 0.05 mV | 0.59 mV (slow, -40 C) | at most 5 mV | filter (CI) |
| Sampler decision point at mid trim less the skew of zero net pump charge, 10 mismatch samples | -25.1 to +18.1 ps, 7 samples outside, missed | | within +/-10 ps | sampler (`signoff sim` of e7ddc50 at tt) |
| Balance trim's reach, 10 mismatch samples | 58.3 ps (least) | | | sampler (`signoff sim` of e7ddc50 at tt) |
| Balance trim's step, measured on the div path | 2.71 ps | 3.57 ps (slow), 2.20 ps (fast) | | sampler (`signoff sim` of e7ddc50 at each corner) |
| Far arbiter's threshold from the sampler's decision point | 37.9 ps; 19.7 to 48.9 ps over 10 mismatch samples, one missed | 51.4 ps (slow), 29.4 ps (fast) | 20 to 60 ps (project rows) | sampler (`signoff sim` of e7ddc50 at each corner) |
| PFD reset pulse with aligned inputs | 537 ps | 753 ps (slow) | | cp (CI) |
| Output buffer duty cycle into 150 fF, driven by the oscillator (3.62 GHz at tt) | 52.2 % | 51.2 % at fast; no figure at slow, where the bench's delay measure finds no edge (pending) | | outbuf (`signoff sim` at each corner on cd71980) |
| Pump current range over the 64 icp codes (code 63 over code 0), largest step in current order | 5.99:1, 4.55 % | 5.99:1, 4.56 % (fast) | at least 5:1, at most 5 % | cp (`signoff sim` of 520c4dd at each corner) |
| Pump current times R1 at code 36, spread over the corners | 1308 uA k | +1.0 % (slow) | | cp (`signoff sim` of 520c4dd at each corner) |
| Filter preset, farthest code to code within 5 mV | 149 to 214 ns | 281 ns (slow, 105 C) | | filter (`signoff sim` of 40bd196 at each corner) |
| First divider edge after the release less the next ref_d edge, worst of 12 runs | -194.3 ps | -297.7 ps (fast), missed | within +/-270 ps (project row) | divider (`signoff sim` of ff2a636 at each corner) |
| Pump's net charge a cycle behind the PFD, aligned inputs | -3.00 fC | -4.23 fC (slow) | | cp (CI) |
| Pump charge a cycle with pump_enable low, div 1 ns after ref | 0.0004 fC | 0.005 fC (fast) | at most 0.1 fC | cp (CI) |
| Window comparator thresholds, farthest from 0.38 and 0.77 V scaled with vdd | 4.07 mV (-40 C) | 7.32 mV (slow, -40 C) | at most 10 mV | vtwin (CI) |
| Window comparator hysteresis | 6.5 to 7.2 mV | 10.4 mV (slow, -40 C) | | vtwin (as above) |
| Window comparator power | 25.8 to 27.6 uW | 36.7 uW (fast, 105 C) | | vtwin (as above) |
| Frequency count error (count expected from the oscillator's cycles less the count read), one reference cycle, at N 29 and at both preset levels | 0.842 counts | 0.842 counts (tt); 0.522 at slow, 0.358 at fast | at most 1 count | fcounter (`signoff sim` of ff2a636 at each corner) |
| Settling run, N 29, from half an oscillator period to 1 ps (behavioural oscillator and divider) | 1.47 us | 1.75 us (fast) | at most 10 us | loop (`signoff sim` of ff2a636 at tt, `.ci/run` of 8f25762 at slow and fast) |
| Ten transistor cycles at N 28.5 in lock, and ten started 20 ps from the static offset: miscounted cycles | 0 of 20 | | 0 | loop (`signoff sim` of ff2a636) |
| Wrong-sign pump charges in the ten cycles started 20 ps off | 0 of 10 | | 0 | loop (`signoff sim` of ff2a636) |
| Detector error less the static offset at N 28.5, largest of ten cycles | 1.55 ps (3 DTC steps: 3.573 ps) | | within 3 DTC steps | loop (`signoff sim` of ff2a636) |
| lock_misses | 0 | | 0 | loop (`signoff sim` of ff2a636) |
| Static phase offset (zero net pump charge, whole deck) | -43.34 ps | | | loop (`signoff sim` of ff2a636) |
| Oscillator off the channel in the first counted cycle | 1.5 ppm | | at most 10 ppm | loop (`signoff sim` of ff2a636) |
| Analog power from the 1.2 V rail, core rail counted at 1.2 V | 20.8 mW | | at most 85 mW | loop (`signoff sim` of ff2a636) |
| DTC delay memory of the previous code, at the ends and major carries | | 0.099 ps (slow), missed | at most 0.05 ps | dtc (CI) |
| Ten cycles at slow and fast: lock_misses, N 28.5 worst error, start off the channel | | slow 0, 4.57 ps of 5.87 ps, 7.7 ppm (make lock-corners, first attempt); fast 0, 1.29 ps of 2.27 ps, 3.9 ppm (`signoff sim` of 37877a7), both on the single-varactor core | 0, 3 DTC steps, 10 ppm | loop (not in CI) |
| Loop bandwidth over lock points across the window at N 28.0 and 29.4, each Kvco count also one count high and low (model) | 0.857 to 1.148 MHz | 0.872 to 1.257 MHz (slow), 0.790 to 1.103 MHz (fast) | 0.7 to 1.3 MHz | model (whole sign-off run of 3f5ebca) |
| Loop gain Icp Kvco / N over its target, same lock points (model) | 0.87 to 1.17 | 0.79 (slow) to 1.25 (fast) | +/-10 % in the plan, no row | model (as above) |
| Loop peaking (model) | 0.98 dB | 1.22 dB (slow) | at most 2 dB | model (as above) |
| Worst fractional spur after the LMS, near-integer channels calibrated on the start-up fraction (model) | -52.0 dBc | -49.5 dBc (slow), -52.4 dBc (fast) | at most -40 dBc (stretch -45) | model (`signoff sim` of 5986aea at each corner) |
| Lock from reset with band search to 1 ppm, worst channel (model) | 34.7 us (N 28.004), missed | 38.8 us (slow, N 28.25), 32.8 us (fast), missed | at most 20 us | model (`signoff sim` of 5986aea at each corner) |
| Channels of the lock runs that raise cal_fail, and the largest bow while adapting (model) | 0 of 8, bow 80 of 511 | 0 of 8 at every corner, bow 77 (fast) | 0 (project row) | model (`signoff sim` of 5986aea at each corner) |
| Lock after a channel write, closed-loop logic bench with nominal blocks | 16.4 to 36.7 us from reset, near-integer channels 34.2 to 36.7 us; a write inside the kept chord 10.2 us; a write to an adjacent band not within 20 us, missed | | at most 20 us | logic (`signoff sim` of 5986aea) |
| DTC gain at the end of a near-integer start-up calibration from 10 % high, 10 % low and 35.5 % low, plant seeds 1 to 3 | within 0.21 % | | 0.3 % in the logic bench | logic (`signoff sim` of 5986aea, seeds 2 and 3 by hand) |
| Logic outputs unknown after reset (Icarus) | 0 | | 0 | logic (CI) |
| Logic bench closed around the model, nominal blocks: failed checks in 19 cases | 2 (adjacent_band, band_edge), missed | | 0 | logic (`signoff sim` of 5986aea) |

Lock is shown by two runs, because a closed loop on transistors alone cannot
be run to lock in CI. The whole transistor deck took 1.6 s of CPU time an
oscillator cycle in the ten-cycle runs of the loop bench's run of 99e803f (two
such runs side by side), and the settling run at tt settles in 1.53 us, about
5,600 oscillator cycles, so one settling run on transistors alone would need
about 2.5 hours a corner (about 16 hours for the 10 us that the settle row allows).
The settling run therefore uses a behavioural oscillator and divider fitted at
its corner to the vco bench's tank (the divider counts ideally and takes no
clock-to-div delay yet, see signoff/pending), with the DTC, PFD, sampler,
pump, bias and filter on transistors; it runs at every corner. Ten reference cycles with
every block on transistors, started in lock with the modulator acting through
d_cosim (Icarus) and a kit buffer on every logic output, then check each
cycle's oscillator count and the sign of each cycle's pump charge, and at
N 28.5 that the detector's error stays within 3 DTC steps of the static
offset in every cycle. Before them, the oscillator is warmed up on its own,
restarted on the whole deck with its coil currents held, and put on the
channel and at zero net pump charge by up to four short start runs. CI makes
these ten-cycle runs at tt alone, for their CPU time. `make lock-corners`
makes them at slow and fast. Its first attempt (design notes, section 2) met
every check at slow and missed twice at fast, after a start 12.9 ppm off the
channel. The start runs now read the oscillator over the first counted
cycle, and a run at fast then met every check, with the N 28.5 errors within
1.29 ps of the static offset against 3 DTC steps of 2.27 ps.

The phase-domain model (model/) advances one reference cycle at a time with
blocks measured at its corner by short runs of the model bench, and runs the
logic's algorithms with the constants of rtl/synth_pkg.sv. Its figures in the
table are from the model, fed by the schematic.

![Settling run at tt](doc/img/lock_transient.png)

![Tuning curves at tt](doc/img/tuning_curves.png)

![Oscillator phase noise by source, band 0 at tt](doc/img/phase_noise.png)

### Time of the whole CI run

`.ci/run` on a clean clone of cd71980, with an empty HOME, took 69 minutes
of wall time and 518 CPU-minutes (user plus system time, measured with
`/usr/bin/time`) on 8 cores, with the machine otherwise idle, and ended
SIGNOFF OPEN with exit 0: every item that failed stands in signoff/pending.
The largest parts are the loop bench (the ten-cycle runs, start runs and
warm-up at tt, about 68 CPU-minutes, and the settling run at every corner),
the sampler bench (ten mismatch samples at tt, about 80 CPU-minutes with the
far arbiter's search, and the nominal runs at slow and fast), the vco bench
(nine runs of 6 to 7.5 minutes), the DTC's full sweeps at slow and fast, the
cp bench's mismatch samples, the model bench at each corner and the divider
bench (four runs of 7.5 to 9 minutes, one of them at slow and -40 C). The
run is far over the aim of about 200 CPU-minutes, and a 2-core machine
would need well over the 120-minute limit of a CI run, so the run must be
made much shorter.

## 3. Use

Two commands cover normal work, from the project's root:

| command | what it does |
|---|---|
| `make` | runs the loop bench at the typical corner (`signoff sim signoff/pll.toml loop --corner tt`) and prints the table of figures |
| `make test` | the continuous-integration check: the project's own tests (pytest), the list of open items in signoff/pending, then `signoff run` whole on each configuration in signoff/ |

`make plots` redraws the tuning curves, the lock transient and the phase
noise from runs at typical. `make lock-corners` runs the loop bench's
ten-cycle runs at slow and fast. `make -j4 crossings` runs each block's
shortest bench once at the crossings of the specification's ranges (ss at
-40 C, ff at 105 C and 1.14 V) and writes doc/crossings.rst. `make fault-slip` runs the loop bench at typical on a copy of the
project with the planted fault tests/faults/dtc_slip.patch applied (the DTC
code one cycle early), whose N 28.5 check must then fail. `make gate-sweep`
sweeps a forced gate bias of the oscillator at each corner and writes its
table to build/gate_sweep (gate bias datasheet, doc/gate_sweep.rst). `.ci/run` installs
what the project uses and calls `make test`.

## 4. Sign-off

The project needs the `signoff` command, which judges the benches against the
specification's rows in signoff/pll.limits.toml (a locked copy, included by
signoff/pll.toml). Its last line decides: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, the
one list of what is not met or not built yet, with its reason.

## 5. Tools and packages

The machine provides ngspice 45 (with XSPICE d_cosim), Icarus Verilog 13, the
IHP SG13G2 kit under `$PDK_ROOT`, Yosys (for the logic's synthesis test) and
`signoff`. The Python benches, the model and the tests use NumPy, SciPy,
Matplotlib and pytest (requirements.txt).

## 6. Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and synth.sp, which joins them |
| benches/ | ngspice decks and Python command benches |
| rtl/ | SystemVerilog of the logic (sequencer, band search, lock detection, registers, modulator, LMS, trim) and its testbenches |
| model/ | phase-domain model of the loop and the logic's algorithms |
| assay/ | ngspice runner, measurement code, the co-simulation helper and the Icarus runner of the logic |
| tests/ | pytest tests of the measurement code, the logic and the runner |
| tools/ | plots and the loop's hand calculation |
| doc/ | the design review table, design notes, the logic's and the gate bias's datasheets, and plots |
| signoff/ | sign-off configuration, locked limits and the pending list |
