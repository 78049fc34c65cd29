*=======================================================================
* vcocore.sp  Class-D/F2 oscillator core, four-slice varactor
*=======================================================================

.subckt vcocore a b vtune vcore vbias vss

*-----------------------------------------------------------------------
* cross-coupled pair
*-----------------------------------------------------------------------

* With the gates near 0.78 V the pair has 0.35 V more drive than at the
* old 0.47 V bias, so 60u holds the start margin of the old 160u with a
* third of its gate capacitance. Less gate capacitance near the C-V
* edge also lowers the gate pushing.
XM1     a     g1    vss   vss   sg13_lv_nmos w=60u l=0.3u ng=16 as=12.53p ad=11.4p ps=74.18u pd=66.08u
XM2     b     g2    vss   vss   sg13_lv_nmos w=60u l=0.3u ng=16 as=12.53p ad=11.4p ps=74.18u pd=66.08u

* 3 pF against about 0.25 pF of gate passes 92 % of the drain swing,
* and 0.9 at ff with cap_cmim 10 % low
XCc1    b     g1    cap_cmim w=44.7u l=44.7u
XCc2    a     g2    cap_cmim w=44.7u l=44.7u

* 1.2k for noise. With 3 pF the pole is at 44 MHz, far below the carrier.
XRg1    g1    vbias vss   rppd w=1u l=4.35u
XRg2    g2    vbias vss   rppd w=1u l=4.35u

*-----------------------------------------------------------------------
* varactor bias ladder
*-----------------------------------------------------------------------

* Taps at about 18 mV, vcore/3 and 2 vcore/3, plus vcore itself. The
* bottom tap stays off 0 V because ngspice stalls in the channel charge
* of slice 1 when its channels are held at exactly 0 V.
* 3 x 620 + 90 ohm draws 205 uA. The channels swing tens of mV off their
* taps while the tank starts, and a 3.1k ladder let that charge pull the
* taps by several mV for 2 ns. At 620 ohm they recover in 0.3 ns.
XRl1    vcore tap3  vss   rppd w=4u l=9.3u
XRl2    tap3  tap2  vss   rppd w=4u l=9.3u
XRl3    tap2  tap1  vss   rppd w=4u l=9.3u
XRl4    tap1  vss   vss   rppd w=4u l=1.12u

* 0.6 pF a tap returns the channels' carrier current
XCt1    tap1  vss   cap_cmim w=19.95u l=19.95u
XCt2    tap2  vss   cap_cmim w=19.95u l=19.95u
XCt3    tap3  vss   cap_cmim w=19.95u l=19.95u

*-----------------------------------------------------------------------
* four-slice varactor
*-----------------------------------------------------------------------

* Every slice's gates sit on the common node and its channels on a
* ladder tap, coupled to the tank. Each slice's inversion edge then
* falls near vtune = tap + Vt, about 0.30, 0.48, 0.65 and 0.84 V at tt.
* These edges and the slice capacitances below come from a 1 GHz AC
* C-V sweep of each slice alone at tt and 27 C (schematic).
* Longer channels go on the lower taps, where the reverse short-channel
* effect lowers Vt. The end slices are largest because the swing spreads
* every edge over about 0.5 V. Capacitance rises with vtune, so Kvco is
* negative.

* slice 1, tap1, 20 to 112 fF a side
XMV1a   c1a   nvar  c1a   vss   sg13_lv_nmos w=14u l=0.5u ng=4 rfmode=1 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XMV1b   c1b   nvar  c1b   vss   sg13_lv_nmos w=14u l=0.5u ng=4 rfmode=1 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XCv1a   a     c1a   cap_cmim w=9.43u l=9.43u
XCv1b   b     c1b   cap_cmim w=9.43u l=9.43u
XRv1a   c1a   tap1  vss   rppd w=0.5u l=9.6u
XRv1b   c1b   tap1  vss   rppd w=0.5u l=9.6u

* slice 2, tap2, 19 to 83 fF a side
XMV2a   c2a   nvar  c2a   vss   sg13_lv_nmos w=13u l=0.4u ng=4 rfmode=1 as=3.445p ad=2.47p ps=21.62u pd=14.52u
XMV2b   c2b   nvar  c2b   vss   sg13_lv_nmos w=13u l=0.4u ng=4 rfmode=1 as=3.445p ad=2.47p ps=21.62u pd=14.52u
XCv2a   a     c2a   cap_cmim w=8.11u l=8.11u
XCv2b   b     c2b   cap_cmim w=8.11u l=8.11u
XRv2a   c2a   tap2  vss   rppd w=0.5u l=9.6u
XRv2b   c2b   tap2  vss   rppd w=0.5u l=9.6u

* slice 3, tap3, 16 to 50 fF a side. 11u, not 7u, fills the dip of the
* sum between the edges of slices 3 and 4, which deepens at 105 C.
XMV3a   c3a   nvar  c3a   vss   sg13_lv_nmos w=11u l=0.25u ng=2 rfmode=1 as=3.74p ad=2.09p ps=23.36u pd=11.76u
XMV3b   c3b   nvar  c3b   vss   sg13_lv_nmos w=11u l=0.25u ng=2 rfmode=1 as=3.74p ad=2.09p ps=23.36u pd=11.76u
XCv3a   a     c3a   cap_cmim w=6.27u l=6.27u
XCv3b   b     c3b   cap_cmim w=6.27u l=6.27u
XRv3a   c3a   tap3  vss   rppd w=0.5u l=9.6u
XRv3b   c3b   tap3  vss   rppd w=0.5u l=9.6u

* slice 4, vcore, 122 to 260 fF a side
XMV4a   c4a   nvar  c4a   vss   sg13_lv_nmos w=96u l=0.18u ng=32 rfmode=1 as=19.14p ad=18.24p ps=114.8u pd=108.2u
XMV4b   c4b   nvar  c4b   vss   sg13_lv_nmos w=96u l=0.18u ng=32 rfmode=1 as=19.14p ad=18.24p ps=114.8u pd=108.2u
XCv4a   a     c4a   cap_cmim w=14.32u l=14.32u
XCv4b   b     c4b   cap_cmim w=14.32u l=14.32u
XRv4a   c4a   vcore vss   rppd w=0.5u l=9.6u
XRv4b   c4b   vcore vss   rppd w=0.5u l=9.6u

* The common node is a virtual ground in the differential mode, so its
* feed costs no Q. 5k keeps its noise and its pole small.
XRv     nvar  vtune vss   rppd w=0.5u l=9.6u

*-----------------------------------------------------------------------
* fixed single-ended capacitance
*-----------------------------------------------------------------------

* 1.05 pF centres the range between the fast and slow corners
XCf1    a     vss   cap_cmim w=26.4u l=26.4u
XCf2    b     vss   cap_cmim w=26.4u l=26.4u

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
Cw_nvar nvar  vss   6f
Cw_c1a  c1a   vss   1f
Cw_c1b  c1b   vss   1f
Cw_c2a  c2a   vss   1f
Cw_c2b  c2b   vss   1f
Cw_c3a  c3a   vss   1f
Cw_c3b  c3b   vss   1f
Cw_c4a  c4a   vss   2f
Cw_c4b  c4b   vss   2f
Cw_tap  tap1  vss   2f

.ends vcocore
