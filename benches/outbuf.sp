outbuf testbench: oscillator near 3.675 GHz into 150 fF
*=======================================================================
* outbuf.sp  output buffer timing, power and supply push
*=======================================================================

.param dv    = 0

*-----------------------------------------------------------------------
* supplies
*-----------------------------------------------------------------------

Vdd     vdd   0     {vdd}
Vbuf    vbuf  0     {vdd+dv}
Vss     vss   0     0

*-----------------------------------------------------------------------
* oscillator and both cmlbuf copies
*-----------------------------------------------------------------------

* The buffer is driven by the core's own swing. Band 5 at vmid (0.479 of
* vdd through the filter output) runs near 3.675 GHz at tt.
Vcore   rail  0     {vcore}
Rcore   rail  vcore 0.5
Vtune   tune  0     {0.479*vdd}
Rtune   tune  vtune 13.4k
Ctune   vtune vss   1.6p

Vb0     bit0  0     {vdd}
Vb1     bit1  0     0
Vb2     bit2  0     {vdd}
Vb3     bit3  0     0
Xbb0    band0 bit0  vdd   vss   sg13g2_buf_2
Xbb1    band1 bit1  vdd   vss   sg13g2_buf_2
Xbb2    band2 bit2  vdd   vss   sg13g2_buf_2
Xbb3    band3 bit3  vdd   vss   sg13g2_buf_2

Xcoil   a     b     vcore coil
Xcore   a     b     vtune vcore vbias vss   vcocore
Xvbias  vbias vcore vdd   vss   vcobias
Xbank   a     b     band0 band1 band2 band3 vss   capbank

* bias block as on chip, an NMOS diode standing in for the pump
Iref    vdd   iref  20u
Xbias   iref  icp   icml1 icml2 vdd   vss   bias
XMcp    icp   icp   vss   vss   sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* the divider's copy, loaded with the prescaler input estimate (44 fF a
* side at 3.6 GHz and tt in the divider bench)
Xcml1   a     b     pp    pn    icml1 vdd   vss   cmlbuf
Cpp     pp    vss   45f
Cpn     pn    vss   45f
Xcml    a     b     inp   inn   icml2 vdd   vss   cmlbuf

*-----------------------------------------------------------------------
* buffer and load
*-----------------------------------------------------------------------

Xdut    inp   inn   out   vbuf  vss   outbuf

* ADC clock input, estimate
Cload   out   vss   150f

.ic v(a)={vcore+0.2} v(b)={vcore-0.2}
.options method=trap reltol=1e-4

*-----------------------------------------------------------------------
* measurements
*-----------------------------------------------------------------------

.control

* Figures come from 16 ns on, when the oscillator has started (2 to 17 ns
* from rest over the corners) and the cmlbuf input coupling has settled.
* The period is measured in each run.
let tstart = 16n
let tstop  = 20n
let tstep  = 1.36p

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
meas tran p_first when vin=0 td=$&tstart rise=1 > /dev/null
meas tran p_last  when vin=0 td=$&tstart rise=11 > /dev/null
let period = (p_last - p_first)/10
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
meas tran p_first when vin=0 td=$&tstart rise=1 > /dev/null
meas tran p_last  when vin=0 td=$&tstart rise=11 > /dev/null
let period = (p_last - p_first)/10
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
meas tran p_first when vin=0 td=$&tstart rise=1 > /dev/null
meas tran p_last  when vin=0 td=$&tstart rise=11 > /dev/null
let period = (p_last - p_first)/10
meas tran swing_pk max v(a) from=$&tstart to=$&tstop > /dev/null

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
let f_ghz         = 1e-9/period
let drain_peak_v  = swing_pk

print duty_pct rise_ps fall_ps power_mw delay_ps sens_ps_per_v f_ghz drain_peak_v
.endc

.end
