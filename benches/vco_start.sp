vco_start testbench: oscillator start-up from a 1 mV imbalance
*=======================================================================
* vco_start.sp  oscillator start-up without a kick
*=======================================================================

*-----------------------------------------------------------------------
* supplies
*-----------------------------------------------------------------------

Vdd     vdd   0     {vdd}
Vcore   rail  0     {vcore}
Rcore   rail  vcore 0.5

*-----------------------------------------------------------------------
* tuning voltage through the filter output
*-----------------------------------------------------------------------

* vtune 0.80 V with band 15 gives the most tank capacitance and varactor loss
Vtune   tune  0     0.8
Rtune   tune  vtune 13.4k
Ctune   vtune 0     1.6p

*-----------------------------------------------------------------------
* band bits through kit buffers
*-----------------------------------------------------------------------

* Xbit, not Xbuf, because the cmlbuf loads below are Xbuf1 and Xbuf2

Vb0     bit0  0     {vdd}
Vb1     bit1  0     {vdd}
Vb2     bit2  0     {vdd}
Vb3     bit3  0     {vdd}
Xbit0   band0 bit0  vdd   0     sg13g2_buf_2
Xbit1   band1 bit1  vdd   0     sg13g2_buf_2
Xbit2   band2 bit2  vdd   0     sg13g2_buf_2
Xbit3   band3 bit3  vdd   0     sg13g2_buf_2

*-----------------------------------------------------------------------
* oscillator
*-----------------------------------------------------------------------

Xcoil   a     b     vcore coil
Xcore   a     b     vtune vcore vbias 0     vcocore
Xvbias  vbias vcore vdd   0     vcobias
Xbank   a     b     band0 band1 band2 band3 0     capbank

*-----------------------------------------------------------------------
* tank loads
*-----------------------------------------------------------------------

* two cmlbuf copies biased as on chip, an NMOS diode standing in for the pump
Iref    vdd   ibias 20u
Xbias   ibias icp   icml1 icml2 vdd   0     bias
XMcp    icp   icp   0     0     sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xbuf1   a     b     p1    n1    icml1 vdd   0     cmlbuf
Xbuf2   a     b     p2    n2    icml2 vdd   0     cmlbuf

* estimated next-stage inputs
Cp1     p1    0     10f
Cn1     n1    0     10f
Cp2     p2    0     10f
Cn2     n2    0     10f

*-----------------------------------------------------------------------
* start-up
*-----------------------------------------------------------------------

* tank nodes 1 mV apart, no kick
.ic v(a)={vcore+0.0005} v(b)={vcore-0.0005}
.options method=trap
.tran 5p 100n 0 5p

.control
run
let swing = v(a) - v(b)
meas tran final max swing from=80n to=100n
* A tank below 0.2 V has not started, so the threshold never drops
* under it and the measure fails instead of timing the noise.
let threshold = 0.9*final
if threshold < 0.2
  let threshold = 0.2
end
meas tran settled when swing=$&threshold rise=1
let startup_ns = settled*1e9
let final_amplitude_v = final
print startup_ns
print final_amplitude_v
.endc

.end
