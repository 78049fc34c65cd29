vtwin testbench: thresholds from a slow vtune sweep
*=======================================================================
* vtwin.sp  window comparator thresholds and power
*=======================================================================

* nominal thresholds as fractions of vdd, 0.38 and 0.77 V at 1.2 V
.param frac_low  = {0.38/1.2}
.param frac_high = {0.77/1.2}
.param span  = 0.03

*-----------------------------------------------------------------------
* supplies
*-----------------------------------------------------------------------

Vdd     vdd   0     {vdd}
Vss     vss   0     0

*-----------------------------------------------------------------------
* vtune sweep through the filter output
*-----------------------------------------------------------------------

* Each threshold is crossed at 0.36 mV/us (at 1.2 V), slow against the
* comparator's delay, and the gaps between them are crossed in 5 us.
Vsweep  sweep 0     pwl(
+   0u    {(frac_low-span)*vdd}
+   5u    {(frac_low-span)*vdd}
+   105u  {(frac_low+span)*vdd}
+   110u  {(frac_high-span)*vdd}
+   210u  {(frac_high+span)*vdd}
+   215u  {(frac_high+span)*vdd}
+   315u  {(frac_high-span)*vdd}
+   320u  {(frac_low+span)*vdd}
+   420u  {(frac_low-span)*vdd} )

* filter output resistance (R3) and capacitance (C3)
Rs      sweep vtune 13.4k
Cs      vtune vss   1.6p

Xdut    vtune low   high  vdd   vss   vtwin

* logic inputs, one kit flip-flop each
Xlffl   qlo   qlob  clk   low   vdd   vdd   vss   sg13g2_dfrbp_1
Xlffh   qhi   qhib  clk   high  vdd   vdd   vss   sg13g2_dfrbp_1
Vclk    clk   0     0

* Gear stalled on a flag's regeneration with a threshold near the sweep's
* top (ff, 105 C); trap runs through it and reads the same thresholds.
.options method=trap reltol=1e-4

*-----------------------------------------------------------------------
* measurements
*-----------------------------------------------------------------------

.control
tran 20n 420u 0 50n

let vnom  = v(vdd)[0]
let vmid  = vnom/2
let nlow  = 0.38/1.2*vnom
let nhigh = 0.77/1.2*vnom

* low releases on the way up and asserts on the way down, high the reverse
meas tran t_low_up    when v(low)=$&vmid  fall=1 > /dev/null
meas tran t_high_up   when v(high)=$&vmid rise=1 > /dev/null
meas tran t_high_down when v(high)=$&vmid fall=1 > /dev/null
meas tran t_low_down  when v(low)=$&vmid  rise=1 > /dev/null
meas tran v_low_up    find v(vtune) at=$&t_low_up > /dev/null
meas tran v_high_up   find v(vtune) at=$&t_high_up > /dev/null
meas tran v_high_down find v(vtune) at=$&t_high_down > /dev/null
meas tran v_low_down  find v(vtune) at=$&t_low_down > /dev/null
meas tran idd         avg i(Vdd) from=110u to=210u > /dev/null

* Each flag must change exactly twice and start asserted or released as
* the sweep demands, since chatter at a threshold would hide behind the
* first crossing.
let lowon   = v(low) gt $&vmid
let highon  = v(high) gt $&vmid
let last    = length(lowon) - 1
let lowd    = lowon[1,$&last] - lowon[0,$&last - 1]
let highd   = highon[1,$&last] - highon[0,$&last - 1]
let nlowe   = mean(abs(lowd))*length(lowd)
let nhighe  = mean(abs(highd))*length(highd)
let extra_edges = abs(nlowe - 2) + abs(nhighe - 2) + (1 - lowon[0]) + highon[0]

let low_rise_v    = v_low_up
let low_fall_v    = v_low_down
let high_rise_v   = v_high_up
let high_fall_v   = v_high_down
let low_hyst_mv   = 1e3*(v_low_up - v_low_down)
let high_hyst_mv  = 1e3*(v_high_up - v_high_down)
let e1 = abs(v_low_up - nlow)
let e2 = abs(v_low_down - nlow)
let e3 = abs(v_high_up - nhigh)
let e4 = abs(v_high_down - nhigh)
let e12 = (e1 + e2 + abs(e1 - e2))/2
let e34 = (e3 + e4 + abs(e3 - e4))/2
let low_err_mv    = 1e3*e12
let high_err_mv   = 1e3*e34
let threshold_err_mv = 1e3*(e12 + e34 + abs(e12 - e34))/2
let power_uw      = -1e6*idd*vnom
print low_rise_v low_fall_v high_rise_v high_fall_v low_hyst_mv high_hyst_mv
print low_err_mv high_err_mv threshold_err_mv power_uw extra_edges
.endc

.end
