*=======================================================================
* vtwin.sp  vtune window comparator
*=======================================================================

.subckt vtwin vtune low high vdd vss

*-----------------------------------------------------------------------
* reference ladder, 400 k from vdd
*-----------------------------------------------------------------------

* One rppd width throughout, so the taps are fixed fractions of vdd as the
* filter's preset levels are: 0.3167 and 0.6417 of vdd (0.38 and 0.77 V at
* 1.2 V), each split by a 2 k segment into taps 0.5 % of vdd apart. Each
* comparator reads the tap that its own flag selects, which is the
* hysteresis (6 mV at 1.2 V).
XRbot   lm     vss    vss    rppd w=0.5u l=244.4u
XRlh    lp     lm     vss    rppd w=0.5u l=3.62u
XRmid   hm     lp     vss    rppd w=0.5u l=248.9u
XRhh    hp     hm     vss    rppd w=0.5u l=3.62u
XRtop   vdd    hp     vss    rppd w=0.5u l=276.9u

*-----------------------------------------------------------------------
* bias, about 3 uA
*-----------------------------------------------------------------------

* 200 k into a long diode; the comparators need no accurate current
XRb     vdd    nb     vss    rppd w=0.5u l=385u
XMb     nb     nb     vss    vss  sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ gm/ID 18, L for a low, steady threshold
XMbp    pb     nb     vss    vss  sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ feeds the PMOS bias diode
XMpd    pb     pb     vdd    vdd  sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ PMOS bias diode, gm/ID 18

*-----------------------------------------------------------------------
* low comparator, PMOS pair for inputs near 0.36 V
*-----------------------------------------------------------------------

* reference tap: upper tap while low is asserted
XMlsn   refl   low    lp     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum, gate load only
XMlsp   refl   lowb   lp     vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XMlsn
XMlrn   refl   lowb   lm     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XMlsn
XMlrp   refl   low    lm     vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XMlsn

XMlt    tl     pb     vdd    vdd  sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ tail, 3 uA
XMl1    dl1    vtune  tl     vdd  sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ gm/ID 22, area against offset
XMl2    dl2    refl   tl     vdd  sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ as XMl1
XMl3    dl1    dl1    vss    vss  sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ mirror, gm/ID 16
XMl4    dl2    dl1    vss    vss  sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XMl3

* second stage, its NMOS matched to the mirror so the balance sits at trip
XMl5    sl     dl2    vss    vss  sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ copy of XMl3
XMl6    sl     pb     vdd    vdd  sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ 1.5 uA, half the tail

* sl is high while vtune is under the tap
XMl7n   lowb   sl     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum, drives XMl8 and the tap switches
XMl7p   lowb   sl     vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ twice the NMOS, equal edges
XMl8n   low    lowb   vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ into a logic input
XMl8p   low    lowb   vdd    vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ twice the NMOS, equal edges

*-----------------------------------------------------------------------
* high comparator, NMOS pair for inputs near 0.77 V
*-----------------------------------------------------------------------

* reference tap: lower tap while high is asserted
XMhsn   refh   high   hm     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum, gate load only
XMhsp   refh   highb  hm     vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XMhsn
XMhrn   refh   highb  hp     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XMhsn
XMhrp   refh   high   hp     vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XMhsn

XMht    th     nb     vss    vss  sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ tail, 3 uA
XMh1    dh1    vtune  th     vss  sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ gm/ID 22, area against offset
XMh2    dh2    refh   th     vss  sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ as XMh1
XMh3    dh1    dh1    vdd    vdd  sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ mirror, gm/ID 16
XMh4    dh2    dh1    vdd    vdd  sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ as XMh3

* second stage, its PMOS matched to the mirror so the balance sits at trip
XMh5    sh     dh2    vdd    vdd  sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ copy of XMh3
XMh6    sh     nb     vss    vss  sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ 1.5 uA, half the tail

* sh is low while vtune is over the tap
XMh7n   high   sh     vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ into a logic input
XMh7p   high   sh     vdd    vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ twice the NMOS, equal edges
XMh8n   highb  high   vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum, drives the tap switches only
XMh8p   highb  high   vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ twice the NMOS, equal edges

*-----------------------------------------------------------------------
* wire estimates
*-----------------------------------------------------------------------

Cw_vtune vtune vss    5f
Cw_refl  refl  vss    2f
Cw_refh  refh  vss    2f
Cw_low   low   vss    3f
Cw_high  high  vss    3f

.ends vtwin
