*=======================================================================
* vcocore.sp  Class-D/F2 oscillator core
*=======================================================================

.subckt vcocore a b vtune vcore vbias vss

*-----------------------------------------------------------------------
* cross-coupled pair
*-----------------------------------------------------------------------

* 2.3x min L lowers Vt by the reverse short-channel effect. At 0.46 V
* in ss at -40 C this gives 85 uS/um, so 160u holds 13 mS against the
* 6 mS that the loaded tank needs in band 15. 128u failed to start there.
XM1     a     g1    vss   vss   sg13_lv_nmos w=160u l=0.3u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
XM2     b     g2    vss   vss   sg13_lv_nmos w=160u l=0.3u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u

* 6.5 pF against about 0.57 pF of gate passes 92 % of the drain swing,
* and 0.9 at ff with cap_cmim 10 % low
XCc1    b     g1    cap_cmim w=65.8u l=65.8u
XCc2    a     g2    cap_cmim w=65.8u l=65.8u

* 8k with 7 pF, 56 ns, far below the carrier
XRg1    g1    vbias vss   rppd w=0.5u l=15.2u
XRg2    g2    vbias vss   rppd w=0.5u l=15.2u

*-----------------------------------------------------------------------
* differential varactor
*-----------------------------------------------------------------------

* Gates at the common node and channels on the tank, so the device sees
* vtune - vcore and its inversion edge falls inside the 0.35 to 0.80 V
* window. Capacitance rises with vtune, so Kvco is negative.
* 96u x 0.25u gives 54 to 82 MHz of span, band 15 to band 0, at tt,
* and 39 MHz at least in ss at -40 C, where the edge moves up.
XMV1    a     nvar  a     vss   sg13_lv_nmos w=96u l=0.25u ng=32 rfmode=1 as=19.1p ad=18.2p ps=114.8u pd=108.2u
XMV2    b     nvar  b     vss   sg13_lv_nmos w=96u l=0.25u ng=32 rfmode=1 as=19.1p ad=18.2p ps=114.8u pd=108.2u

* The common node is a virtual ground in the differential mode, so its
* feed costs no Q. 5k keeps its noise and its pole (about 2 ns) small.
XRv     nvar  vtune vss   rppd w=0.5u l=9.6u

*-----------------------------------------------------------------------
* fixed single-ended capacitance
*-----------------------------------------------------------------------

* 0.615 pF sets band 0 to 3.92 GHz at vtune 0.35 V
XCf1    a     vss   cap_cmim w=20.25u l=20.25u
XCf2    b     vss   cap_cmim w=20.25u l=20.25u

*-----------------------------------------------------------------------
* core rail decoupling
*-----------------------------------------------------------------------

* 4 pF at the centre tap returns the second-harmonic common-mode current
XCr     vcore vss   cap_cmim w=51.6u l=51.6u

*-----------------------------------------------------------------------
* wire estimates
*-----------------------------------------------------------------------

Cw_a    a     vss   10f
Cw_b    b     vss   10f
Cw_g1   g1    vss   4f
Cw_g2   g2    vss   4f
Cw_nvar nvar  vss   3f

.ends vcocore
