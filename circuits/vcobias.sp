*=======================================================================
* vcobias.sp  gate bias of the oscillator core
*=======================================================================

.subckt vcobias vbias vcore vdd vss

*-----------------------------------------------------------------------
* reference current from the core rail
*-----------------------------------------------------------------------

* The loop holds nx at vcore, so 50 uA flows in XRr and the offset
* device's current follows vcore and the resistor.
XRr     nx    vss   vss   rppd w=2u l=61u

* weak inversion at 20 uA a side, long L for gain into the 70 pF
XMa     ng    vcore nt    vdd   sg13_lv_pmos w=40u l=4u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u
XMb     nm    nx    nt    vdd   sg13_lv_pmos w=40u l=4u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u
XMn1    nm    nm    vss   vss   sg13_lv_nmos w=4u l=10u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMn2    ng    nm    vss   vss   sg13_lv_nmos w=4u l=10u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u

* tail, 40 uA as 4 of the mirror's 12u fingers
XMt     nt    ng    vdd   vdd   sg13_lv_pmos w=48u l=4u ng=4 as=10.4p ad=6.96p ps=73.74u pd=49.16u

*-----------------------------------------------------------------------
* PMOS mirror from vdd
*-----------------------------------------------------------------------

* 12u fingers, 5 in the reference and 14 in the output, 50 uA to 140 uA.
* 4u length for output resistance and flicker. Narrower fingers leave the
* output too little headroom at ss and 1.14 V, wider ones lift the
* mirror gate into the pair's drain at ff.
XMp1    nx    ng    vdd   vdd   sg13_lv_pmos w=60u l=4u ng=5 as=10.4p ad=10.4p ps=73.74u pd=73.74u
XMp2    nd    ng    vdd   vdd   sg13_lv_pmos w=168u l=4u ng=14 as=27.8p ad=24.4p ps=196.6u pd=172.1u

* 70 pF to vdd holds the mirror's gate-source voltage against ripple and
* sets the loop's dominant pole
XCg     vdd   ng    vdd   vdd   sg13_lv_pmos w=580u l=10u ng=58

*-----------------------------------------------------------------------
* offset above the core rail
*-----------------------------------------------------------------------

* moderate inversion at 140 uA, 0.40 V above its source at tt
XMo     nd    nd    vcore vss   sg13_lv_nmos w=120u l=5u ng=12 as=20.3p ad=17.4p ps=144.1u pd=123.5u

*-----------------------------------------------------------------------
* filter
*-----------------------------------------------------------------------

* 3.4k with 294 pF, 1.0 us; above the pole the resistor's own noise
* falls as 1/f
XRf     nd    vbias vss   rppd w=2u l=25.6u
XCf1    vss   vbias vss   vss   sg13_lv_nmos w=600u l=10u ng=60
XCf2    vss   vbias vss   vss   sg13_lv_nmos w=600u l=10u ng=60
XCf3    vss   vbias vss   vss   sg13_lv_nmos w=600u l=10u ng=60
XCf4    vss   vbias vss   vss   sg13_lv_nmos w=600u l=10u ng=60

*-----------------------------------------------------------------------
* start-up
*-----------------------------------------------------------------------

* With no current nx sits at vss, XMpu lifts ns and XMs pulls the mirror
* gate down. Once nx passes about 0.25 V, XMd holds ns low and XMs is off.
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
