===================================
assay-tank oscillator gate bias
===================================

1. Design
=========

The gates of the core pair are biased from vcobias through their 1.2k gate
resistors. vcobias holds vbias one gate-source voltage above the core rail.
The offset device XMo (sg13_lv_nmos 120u/5u) is diode-connected with its source
on vcore and carries 140 uA from a PMOS mirror on vdd. The mirror's reference
current is vcore across an 8k rppd, held there by a PMOS-input amplifier that
drives the mirror gate, so the offset follows the core rail and the resistor
rather than vdd. The mirror gate is decoupled to vdd by 67 pF of PMOS gate,
which keeps the mirror's gate-source voltage still when vdd moves. The diode
node reaches vbias through 3.4k and 294 pF of NMOS gate, a pole of 1.2 us.

The amplifier's tail is a copy of the mirror, so the loop also rests at zero
current. A detector on the reference node pulls the mirror gate down whenever
that node is below about 0.23 V (0.31 V at ss and -40 C), and it is off in
operation. No current in the bias returns to vdd through a divider.

The cell has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - vbias
     - output
     - gate bias of the core pair, about vcore + 0.40 V
   * - vcore
     - input
     - core rail, also the sink of the offset current (140 uA)
   * - vdd
     - supply
     - 1.2 V, about 230 uA
   * - vss
     - supply
     - ground

2. Bias figures
===============

The testbench benches/vcobias.sp loads vbias with the core's gate network and
measures the operating point, the transfer from vdd and from vcore, the output
noise and a power-up from zero. In the power-up, vdd ramps over 1 us and the
core rail follows 0.2 us later, and the settling time runs from the end of the
vdd ramp to the last time vbias is 1 % away from its final value. The table
below gives the figures of signoff sim vcobias on 2105076 (schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - Offset (V)
     - vbias (V)
     - vdd at DC (dB)
     - vdd at 10 MHz (dB)
     - Noise at 1 MHz (nV/sqrt(Hz))
     - Noise at 100 kHz (nV/sqrt(Hz))
     - Settling (us)
   * - tt, 27 C
     - 0.400
     - 0.800
     - -43.4
     - -77.2
     - 1.37
     - 10.2
     - 5.0
   * - slow, 105 C
     - 0.407
     - 0.797
     - -40.1
     - -70.7
     - 1.45
     - 12.9
     - 5.8
   * - fast, -40 C
     - 0.383
     - 0.793
     - -45.4
     - -81.1
     - 1.25
     - 8.1
     - 4.4
   * - slow, -40 C
     - 0.436
     - 0.827
     - -42.7
     - -76.2
     - 1.14
     - 8.4
     - 5.2

Note that vbias moves 1.23 to 1.39 V for each volt of vcore at DC, because
the reference current is vcore/8k. Every power-up ended within 1 uV of the
operating point, with no overshoot, and with the detector's gate at 6 to 10 mV.
In a .noise run of the cell alone at tt, the filter resistor made half of the
output noise power at 1 MHz, and the mirror and the offset device most of the
rest.

The oscillator noise bench with this bias gives the shares below of the phase
noise at 1 MHz in the worse band (band 0), from signoff sim vco_noise at tt on
bfc8a23 and at slow and fast on 92e8214, whose circuits differ from 2105076 in
comments alone (estimate from ISF and .noise, schematic).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Bias network (%)
     - Gate resistors (%)
     - vcobias (%)
     - Phase noise (dBc/Hz)
   * - tt, 27 C
     - 5.6
     - 5.0
     - 0.6
     - -113.6
   * - slow, 105 C
     - 6.8
     - 6.2
     - 0.6
     - -111.9
   * - fast, -40 C
     - 4.6
     - 4.1
     - 0.6
     - -114.9

3. Gate-bias sweep
==================

tools/gate_sweep.py replaces vcobias by a DC source behind 500 ohm of rppd and
sweeps it from 0.40 to 0.95 V in 50 mV steps, at mid window (vtune 0.575 V) in
bands 0 and 15. At each bias it reads four settled oscillator runs of the vco
bench's kind: the bias 10 mV below and above (pushing of the bias, drain and
gate peaks as their mean), and a series source of -10 and +10 mV at the gate
of XM1 alone (pushing of one device). At ss and -40 C it also times the
start-up from a 1 mV imbalance to 90 % of the final swing, as vco_start does,
in both bands at mid window and in band 15 at 0.80 V. A bias at which the tank
does not swing or settle within six chained runs, or whose runs do not agree
on their start, has no read.

The rows below are band 0, the worse band for pushing and gate peak at every
corner, from make gate-sweep started on 2105076 (schematic). The table in
build/gate_sweep/table.md holds both bands at every bias.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 14 14 14 18

   * - Corner
     - vbias (V)
     - Bias pushing (MHz/V)
     - One gate (MHz/V)
     - Drain peak (V)
     - Gate peak (V)
     - Start-up (ns)
   * - tt, 27 C
     - 0.60
     - -416
     - -216
     - 0.788
     - 0.965
     -
   * - tt, 27 C
     - 0.80
     - -169
     - -80
     - 0.832
     - 1.209
     -
   * - tt, 27 C
     - 0.85
     - -148
     - -75
     - 0.813
     - 1.243
     -
   * - tt, 27 C
     - 0.90
     - -152
     - -79
     - 0.776
     - 1.262
     -
   * - slow, 105 C
     - 0.80
     - -193
     - -97
     - 0.709
     - 1.106
     -
   * - slow, 105 C
     - 0.90
     - -165
     - -83
     - 0.654
     - 1.159
     -
   * - fast, -40 C
     - 0.80
     - -140
     - -66
     - 0.923
     - 1.279
     -
   * - fast, -40 C
     - 0.85
     - -130
     - -61
     - 0.897
     - 1.308
     -
   * - fast, -40 C
     - 0.90
     - -134
     - -72
     - 0.849
     - 1.318
     -
   * - slow, -40 C
     - 0.55
     - -709
     - -352
     - 0.696
     - 0.841
     - 5.3 (band 15: 24.8)
   * - slow, -40 C
     - 0.60
     - -583
     - -291
     - 0.746
     - 0.937
     - 3.0 (band 15: 6.0)
   * - slow, -40 C
     - 0.80
     - -191
     - -101
     - 0.858
     - 1.244
     - 1.5 (band 15: 2.4)
   * - slow, -40 C
     - 0.85
     - -142
     - -72
     - 0.862
     - 1.299
     - 1.5 (band 15: 2.1)
   * - slow, -40 C
     - 0.90
     - -118
     - -64
     - 0.854
     - 1.343
     - 1.5 (band 15: 2.1)

The pushing of the bias falls by a factor of 2.5 to 3.7 from 0.55 to 0.80 V
and then flattens. Its least in band 0 lies near 0.85 V at tt and fast and near
0.90 V at slow, while at ss and -40 C it still falls at 0.95 V. One gate's
pushing is about half of the bias pushing throughout. The start-up holds from
0.55 V at ss and -40 C (24.8 ns in band 15, against 50 ns) and is under 6 ns
from 0.60 V. No corner reads at 0.40 V, and 0.45 V reads at fast alone.
Band 15 reads from 0.55 V at tt, 0.60 V at ss and -40 C and 0.65 V at slow and
105 C, where its chained runs at 0.95 V also never agreed on their start.

The gate peak rises by 0.6 to 1.1 V for each volt of bias and is highest at
-40 C. It passes 1.30 V near 0.85 V at both cold corners and 1.32 V near
0.87 V at ss and -40 C, while at ff and -40 C it stays at or under 1.318 V up
to 0.95 V, where the swing falls.

4. Choice of bias
=================

The bias is set by the gate peak, because the pushing keeps falling until the
cold corners' gates reach the device rating. The rating taken is 1.32 V, the
1.2 V supply plus 10 %, as for the drain peak. The kit's process specification
(SG13G2 Process Specification, section 2.1) gives VGS of at most 1.65 V at
125 C for the thin-oxide NMOS, so 1.32 V is the stricter of the two. vcobias
puts the gates at 0.800 V at tt, 0.827 V at ss and -40 C and 0.793 V at ff and
-40 C, where the gates peak at about 1.27 V. That leaves about 45 mV below
1.32 V at both cold corners, and the bias pushing in band 0 is 10 to 18 %
above its least at each corner (interpolated in the sweep's table).

A narrower offset device would raise the bias and lower the pushing. With
80u the vcobias operating point is 0.441 V above vcore at tt and 0.469 V at ss
and -40 C, which by the sweep's table gives about 1.31 V of gate peak there.
About 100u would put vbias near 0.82 V at tt and lower the pushing by about
5 %, with about 1.29 V at ss and -40 C (interpolated, not run). A bias of
0.85 V at every corner would take 1.299 and 1.308 V at the cold corners. The offset already falls at ff and -40 C
(0.383 V against 0.400 V at tt), but it rises at ss and -40 C (0.436 V),
because XMo works below its zero-temperature point.

The sweep above ran on the core of 9d77a08. The core of 1775b68, whose
varactor slices changed, was spot-checked at 0.80 and 0.85 V on b377313 (the
sweep with --gates, schematic). Its band 0 frequencies are 115 to 120 MHz
lower, its gates peak 8 to 10 mV lower and its bias pushing is 3 to 21 % less
(tt 0.80 V: -155 MHz/V, 1.199 V; ff -40 C 0.85 V: -103 MHz/V, 1.300 V; ss
-40 C 0.85 V: -135 MHz/V, 1.289 V). Band 15 at 0.55 V at ss and -40 C starts in
33.1 ns against 24.8 ns before. The choice of bias is unchanged.

5. Running the sweep
====================

The sweep is a make target and is not part of CI.

.. code-block:: sh

   make gate-sweep

It runs signoff sim on tools/gate_sweep.toml at tt, slow, fast and slow at
-40 C, one corner after another, three simulations at a time and one thread
each, and writes one table a corner and table.md to build/gate_sweep. The
run started on 2105076 took 10.4, 15.6, 9.5 and 28.5 CPU minutes. Most of
that time goes to the biases below 0.55 V, whose runs lengthen to 20 ns before
they are given up, and at ss and -40 C to the start-up runs. A run with GATE_SWEEP_ARGS set
to "--gates 0.9,0.95" adds those biases to the tables already in
build/gate_sweep.
