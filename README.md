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

The diagram shows the blocks of this release. The regulators, the vtune window
comparator, the frequency counter and the sequencer logic come later.

```
 ref_in 125 MHz -->[refbuf]--+--> clk_ref (logic)
                             |
                           [dtc 9 b] <--- code[8:0] ------------------+
                             | ref_d                                  |
                  +----------+----------+                             |
              [pfd, reset delay]   [NAND arbiter sampler] --> early --+--[modulator,
                  | up dn                ^ div                        |   registers]
               [cp, icp[4:0], trim[4:0]] |                            |
                  |                      |                            |
              [filter, preset] -- vtune  |                            |
                  |                      |                            |
 vcore --> [coil + vcocore + capbank] <-- band[3:0] -------------------+
                  |   |                  |                            |
                  |  [cmlbuf]-->[TSPC 4/5]-->[counters P=7, S 0..2] <--+ s[1:0]
                  |
                 [cmlbuf]-->[outbuf]--> clk_out (150 fF)
```

## 2. Results

Every figure below is from the schematic (no block is drawn or extracted
yet) at the typical corner, made by `signoff sim signoff/pll.toml BENCH
--corner tt` with the bench named in the table, except the loop figures, which come from
the loop bench in the whole sign-off run of this version. Random jitter and phase noise
are not estimated yet. The pending list (signoff/pending) says which rows are
not met or not built.

| Figure | Value | Limit | Bench (run) |
|---|---|---|---|
| Lowest frequency reached | 3.309 GHz | at most 3.50 GHz | vco |
| Highest frequency reached | 3.924 GHz | at least 3.675 GHz | vco |
| Least band overlap | 43.9 % | at least 10 % | vco |
| Least overlap between the window thresholds | 18.2 MHz | at least 3.9 MHz | vco |
| Drain peak of the core pair | 0.86 V | at most 1.32 V | vco |
| Kvco over the bands | -120 to -182 MHz/V | | vco |
| Start-up at -40 and 105 C | 2.3 and 2.9 ns | at most 50 ns | vco_start |
| Divider margin above the oscillator's top (3.9245 GHz) | 37.5 % | at least 10 % | divider |
| DTC largest step (slow corner) | 2.41 ps | at most 3 ps | dtc (slow) |
| DTC range (fast corner) | 385.5 ps | at least 315 ps | dtc (fast) |
| DTC mean step and bow | 1.19 ps and 0.41 ps | bow 1.2 ps | dtc |
| Pump up/down mismatch over the window, worst of 10 samples | 2.85 % | at most 5 % | cp |
| Filter preset error from 0 V and vdd | 0.03 mV | at most 5 mV | filter |
| Sampler offset from the PFD balance point, nominal | -0.29 ps | within +/-10 ps | sampler |
| PFD reset pulse with aligned inputs | 535 ps | | sampler |
| Output buffer duty cycle into 150 fF at 3.675 GHz | 52.1 % | | outbuf |
| Settling run, from half an oscillator period to 1 ps (N 29, behavioural oscillator and divider) | 1.69 us | at most 10 us | loop |
| Ten transistor cycles at N 28.5: miscounted cycles | 0 of 10 | 0 | loop |
| Ten transistor cycles at N 28.5: cycles off the drift line by more than 3 DTC steps | 1 of 10 (4.4 ps) | 0 | loop |
| Ten transistor cycles at N 28.6875 started 20 ps from the static offset: wrong-sign corrections | 0 of 10 | 0 | loop |
| Analog power from the 1.2 V rail, core rail counted at 1.2 V | 14.4 mW | at most 85 mW | loop |

Lock is shown by two runs at each corner, because a closed loop on
transistors alone cannot be run to lock in CI. The whole transistor deck takes
about 2.8 s of CPU time an oscillator cycle (measured over the ten-cycle runs
at tt), and the settling run at tt takes 1.69 us, about 6,100 oscillator
cycles, so one settling run on transistors alone would need about 4.8 hours a
corner (about 28 hours for the 10 us that the settle row allows). The settling run therefore
uses a behavioural oscillator and divider fitted at its corner to the vco and
divider benches' netlists, with the DTC, PFD, sampler, pump, bias and filter on
transistors. Ten reference cycles with every block on transistors, started in
lock with the modulator acting through d_cosim (Icarus) and a kit buffer on
every logic output, then check each cycle's oscillator count and the sign of
each cycle's pump charge, and at N 28.5 that the detector's error stays within
3 DTC steps of its drift line every cycle.


## 3. Use

Two commands cover normal work, from the project's root:

| command | what it does |
|---|---|
| `make` | runs the loop bench at the typical corner (`signoff sim signoff/pll.toml loop --corner tt`) and prints the table of figures |
| `make test` | the continuous-integration check: the project's own tests (pytest), then `signoff run` whole on each configuration in signoff/, then the list of open items in signoff/pending |

`make plots` redraws the tuning curves and the lock transient from runs at
typical. `.ci/run` installs what the project uses and calls `make test`.

## 4. Sign-off

The project needs the `signoff` command, which judges the benches against the
specification's rows in signoff/pll.limits.toml (a locked copy, included by
signoff/pll.toml). Its last line decides: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, the
one list of what is not met or not built yet, with its reason.

## 5. Tools and packages

The machine provides ngspice 45 (with XSPICE d_cosim), Icarus Verilog 13, the
IHP SG13G2 kit under `$PDK_ROOT` and `signoff`. The Python benches and tests
use NumPy, SciPy, Matplotlib and pytest (requirements.txt).

## 6. Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and synth.sp, which joins them |
| benches/ | ngspice decks and Python command benches |
| rtl/ | SystemVerilog of the modulator and its testbenches |
| assay/ | ngspice runner, measurement code and the co-simulation helper |
| tests/ | pytest tests of the measurement code, the logic and the runner |
| tools/ | plots and the loop's hand calculation |
| doc/ | the design review table, design notes and plots |
| signoff/ | sign-off configuration, locked limits and the pending list |
