*=======================================================================
* vcobias.sp  gate bias of the oscillator core
*=======================================================================

.subckt vcobias vbias vcore vdd vss

*-----------------------------------------------------------------------
* reference current from the core rail
*-----------------------------------------------------------------------

* The loop holds nx at vcore, so vcore/8k (50 uA) flows in XRr and the
* offset follows the core rail and the resistor, not vdd. 2u wide for
* low flicker at 50 uA.
XRr     nx    vss   vss   rppd w=2u l=61u

* The inputs sit at 0.4 V, too low for an NMOS pair at ss and -40 C.
* Weak inversion at 20 uA a side, 4u long for a gain of about 60 into
* the mirror gate.
XMa     ng    vcore nt    vdd   sg13_lv_pmos w=40u l=4u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u
XMb     nm    nx    nt    vdd   sg13_lv_pmos w=40u l=4u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u

* 10u long for output resistance
XMn1    nm    nm    vss   vss   sg13_lv_nmos w=4u l=10u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMn2    ng    nm    vss   vss   sg13_lv_nmos w=4u l=10u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u

* tail, 40 uA as four of the mirror's 12u fingers
XMt     nt    ng    vdd   vdd   sg13_lv_pmos w=48u l=4u ng=4 as=10.4p ad=6.96p ps=73.74u pd=49.16u

*-----------------------------------------------------------------------
* PMOS mirror from vdd
*-----------------------------------------------------------------------

* 12u fingers, 5 in the reference and 14 in the output, 50 uA to 140 uA.
* 4u long for output resistance and flicker. Narrower fingers leave the
* output too little headroom at ss and 1.14 V, wider ones lift the
* mirror gate into the pair's drain at ff.
XMp1    nx    ng    vdd   vdd   sg13_lv_pmos w=60u l=4u ng=5 as=10.4p ad=10.4p ps=73.74u pd=73.74u
XMp2    nd    ng    vdd   vdd   sg13_lv_pmos w=168u l=4u ng=14 as=27.8p ad=24.4p ps=196.6u pd=172.1u

* 67 pF to vdd holds the mirror's gate-source voltage against ripple and
* sets the loop's dominant pole
XCg     vdd   ng    vdd   vdd   sg13_lv_pmos w=580u l=10u ng=58 as=87p ad=84.1p ps=617.4u pd=596.8u

*-----------------------------------------------------------------------
* offset above the core rail
*-----------------------------------------------------------------------

* Moderate inversion at 140 uA, 0.40 V above vcore at tt, 0.44 V at ss
* and -40 C and 0.38 V at ff and -40 C. A narrower device raises the
* offset and lowers the pushing, but its gates then pass 1.30 V at ss
* and -40 C. 5u long for flicker.
XMo     nd    nd    vcore vss   sg13_lv_nmos w=120u l=5u ng=12 as=20.3p ad=17.4p ps=144.1u pd=123.5u

*-----------------------------------------------------------------------
* filter
*-----------------------------------------------------------------------

* 3.4k with 294 pF of NMOS gate, 1.2 us with XMo's 1/gm. Above the pole
* the noise of XRf falls as 1/f, and below 10 MHz it holds vbias more
* than 70 dB below vdd.
XRf     nd    vbias vss   rppd w=2u l=25.6u
XCf1    vss   vbias vss   vss   sg13_lv_nmos w=600u l=10u ng=60 as=89.9p ad=87p ps=638u pd=617.4u
XCf2    vss   vbias vss   vss   sg13_lv_nmos w=600u l=10u ng=60 as=89.9p ad=87p ps=638u pd=617.4u
XCf3    vss   vbias vss   vss   sg13_lv_nmos w=600u l=10u ng=60 as=89.9p ad=87p ps=638u pd=617.4u
XCf4    vss   vbias vss   vss   sg13_lv_nmos w=600u l=10u ng=60 as=89.9p ad=87p ps=638u pd=617.4u

*-----------------------------------------------------------------------
* start-up
*-----------------------------------------------------------------------

* The amplifier's tail comes from the mirror, so the loop has a state
* with no current. There nx sits at vss, XMpu lifts ns and XMs pulls
* the mirror gate down. Once nx passes about 0.23 V (0.31 V at ss and
* -40 C), XMd holds ns near 7 mV and XMs is off. XMpu draws 0.8 uA.
XMpu    ns    vss   vdd   vdd   sg13_lv_pmos w=0.5u l=20u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMd     ns    nx    vss   vss   sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMs     ng    ns    vss   vss   sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

*-----------------------------------------------------------------------
* wire estimates
*-----------------------------------------------------------------------

Cw_ng   ng    vss   10f
Cw_nx   nx    vss   5f
Cw_nd   nd    vss   10f
Cw_vbias vbias vss  20f

.ends vcobias
