*=======================================================================
* cmlbuf.sp  CML buffer after the tank
*=======================================================================

.subckt cmlbuf a b outp outn ibias vdd vss

*-----------------------------------------------------------------------
* input coupling
*-----------------------------------------------------------------------

* 34 fF against about 35 fF of gate passes half the tank swing and keeps
* the gate peak under 1.25 V with the second harmonic on top
XCa     a      ga     cap_cmim w=4.7u l=4.7u
XCb     b      gb     cap_cmim w=4.7u l=4.7u

* Each gate is biased from the opposite output, so the input common mode
* follows the output common mode and no divider current is spent.
* 20 k against 70 fF puts the high-pass corner near 110 MHz.
XRga    ga     outn   vss    rppd w=0.5u l=38u
XRgb    gb     outp   vss    rppd w=0.5u l=38u

*-----------------------------------------------------------------------
* differential pair and loads
*-----------------------------------------------------------------------

XM1     outn   ga     tail   vss  sg13_lv_nmos  w=24u   l=0.13u ng=12  as=5.16p  ad=4.56p  ps=33.16u pd=28.56u  $ steers the tail fully with 0.3 V of gate drive, min L
XM2     outp   gb     tail   vss  sg13_lv_nmos  w=24u   l=0.13u ng=12  as=5.16p  ad=4.56p  ps=33.16u pd=28.56u  $ as XM1

* 430 ohm x 1.7 mA puts the low level near 0.4 V
XRl1    vdd    outn   vss    rppd w=4u l=6.4u
XRl2    vdd    outp   vss    rppd w=4u l=6.4u

*-----------------------------------------------------------------------
* tail mirror
*-----------------------------------------------------------------------

XMd     ibias  ibias  vss    vss  sg13_lv_nmos  w=1.5u  l=0.5u  ng=1   as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   $ 20 uA diode, gm/ID 8.6, 4x min L for matching
XMt     tail   tg     vss    vss  sg13_lv_nmos  w=150u  l=0.5u  ng=100 as=28.95p ad=28.5p  ps=191.6u pd=188u    $ 100 unit fingers, 1.7 mA at the 0.3 V it is left

* The tail node rides the second harmonic of the tank, and the tail's Cgd
* would kick the shared bias line. A 10 k and 1 pF filter on the tail gate
* keeps most of the kick off it (10 ns).
XRf     ibias  tg     vss    rppd w=0.5u l=19u
XCf     tg     vss    cap_cmim w=25u l=25u

*-----------------------------------------------------------------------
* wire estimates
*-----------------------------------------------------------------------

Cw_outp outp   vss    4f
Cw_outn outn   vss    4f
Cw_tail tail   vss    2f

.ends cmlbuf
