outbuf testbench: 3.675 GHz into 150 fF
*=======================================================================
* outbuf.sp  output buffer timing, power and supply push
*=======================================================================

.param fclk  = 3.675g
.param dv    = 0

*-----------------------------------------------------------------------
* supplies
*-----------------------------------------------------------------------

Vdd     vdd   0     {vdd}
Vbuf    vbuf  0     {vdd+dv}
Vss     vss   0     0

*-----------------------------------------------------------------------
* tank and cmlbuf
*-----------------------------------------------------------------------

* Class-D tank nodes: half sines of pi x vcore peak in antiphase, through
* 110 ohm a side (estimate from the 4.4 mS tank loss)
Bta     tanka 0     v = pi*vcore*max(0, sin(2*pi*fclk*time))
Btb     tankb 0     v = pi*vcore*max(0, -sin(2*pi*fclk*time))
Rta     tanka a     110
Rtb     tankb b     110

Icml    vdd   ibias 20u
Xcml    a     b     inp   inn   ibias vdd   vss   cmlbuf

*-----------------------------------------------------------------------
* buffer and load
*-----------------------------------------------------------------------

Xdut    inp   inn   out   vbuf  vss   outbuf

* ADC clock input, estimate
Cload   out   vss   150f

.options method=trap reltol=1e-4

*-----------------------------------------------------------------------
* measurements
*-----------------------------------------------------------------------

.control

* Figures come from the 30th period on, when the cmlbuf input coupling
* has settled to within 0.1 ps of delay.
let period = 1/3.675e9
let tstart = 30*period
let tstop  = 40*period
let tstep  = period/200

* Measure output goes to /dev/null so that only the figures are printed.
* A measure that finds nothing leaves its vector unset, and the let that
* uses it then fails the run.

* Every edge is found after a falling 50 % crossing of out, and the input
* edge is looked up one period before the output edge. A slow rising
* edge that straddles the start of the window can't pair with the wrong
* threshold crossing that way.

*-----------------------------------------------------------------------
* vbuf + 20 mV
*-----------------------------------------------------------------------

alterparam dv = 0.02
reset
tran $&tstep $&tstop 0 $&tstep
let vin   = v(inp) - v(inn)
let vmid  = v(vbuf)[0]/2
meas tran anchor_hi when v(out)=$&vmid td=$&tstart fall=1 > /dev/null
meas tran tout_hi   when v(out)=$&vmid td=$&anchor_hi rise=1 > /dev/null
let tlook = tout_hi - period
meas tran tin_hi    when vin=0 td=$&tlook rise=1 > /dev/null
let delay_hi = tout_hi - tin_hi
set delay_hi = "$&delay_hi"

*-----------------------------------------------------------------------
* vbuf - 20 mV
*-----------------------------------------------------------------------

alterparam dv = -0.02
reset
tran $&tstep $&tstop 0 $&tstep
let vin   = v(inp) - v(inn)
let vmid  = v(vbuf)[0]/2
meas tran anchor_lo when v(out)=$&vmid td=$&tstart fall=1 > /dev/null
meas tran tout_lo   when v(out)=$&vmid td=$&anchor_lo rise=1 > /dev/null
let tlook = tout_lo - period
meas tran tin_lo    when vin=0 td=$&tlook rise=1 > /dev/null
let delay_lo = tout_lo - tin_lo
set delay_lo = "$&delay_lo"

*-----------------------------------------------------------------------
* nominal vbuf
*-----------------------------------------------------------------------

alterparam dv = 0
reset
tran $&tstep $&tstop 0 $&tstep
let vin   = v(inp) - v(inn)
let vnom  = v(vbuf)[0]
let vmid  = vnom/2
let v20   = 0.2*vnom
let v80   = 0.8*vnom

meas tran anchor  when v(out)=$&vmid td=$&tstart fall=1 > /dev/null
meas tran r20     when v(out)=$&v20  td=$&anchor rise=1 > /dev/null
meas tran r80     when v(out)=$&v80  td=$&r20    rise=1 > /dev/null
meas tran tout    when v(out)=$&vmid td=$&anchor rise=1 > /dev/null
meas tran f80     when v(out)=$&v80  td=$&tout   fall=1 > /dev/null
meas tran f20     when v(out)=$&v20  td=$&f80    fall=1 > /dev/null
meas tran tfall   when v(out)=$&vmid td=$&tout   fall=1 > /dev/null
meas tran tnext   when v(out)=$&vmid td=$&tfall  rise=1 > /dev/null
let tlook = tout - period
meas tran tin     when vin=0 td=$&tlook rise=1 > /dev/null
meas tran ibuf    avg i(Vbuf) from=$&tstart to=$&tstop > /dev/null

*-----------------------------------------------------------------------
* figures
*-----------------------------------------------------------------------

let duty_pct      = 100*(tfall - tout)/(tnext - tout)
let rise_ps       = 1e12*(r80 - r20)
let fall_ps       = 1e12*(f20 - f80)
let power_mw      = -1e3*ibuf*vnom
let delay_ps      = 1e12*(tout - tin)
let sens_ps_per_v = 1e12*abs($delay_lo - $delay_hi)/0.04

print duty_pct rise_ps fall_ps power_mw delay_ps sens_ps_per_v
.endc

.end
