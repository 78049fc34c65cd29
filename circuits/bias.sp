*=======================================================================
* bias.sp  bias current distribution
*=======================================================================

.subckt bias ibias icp icml1 icml2 vdd vss

*-----------------------------------------------------------------------
* input and NMOS mirror
*-----------------------------------------------------------------------

* XRi drops 0.3 V, so the cascodes hold XMin and XMmir at one Vds
XRi     ibias  ng     vss    rppd w=0.5u l=28.8u
* long L for the Vt of XMin
XMic    ng     ibias  is     vss  sg13_lv_nmos w=16u l=2u ng=16 as=2.61p ad=2.32p ps=23.22u pd=20.64u
* gm/ID 17, copy of the pump reference
XMin    is     ng     vss    vss  sg13_lv_nmos w=64u l=4u ng=32 as=9.86p ad=9.28p ps=77.86u pd=73.28u
XMmc    pb     ibias  ms     vss  sg13_lv_nmos w=16u l=2u ng=16 as=2.61p ad=2.32p ps=23.22u pd=20.64u
XMmir   ms     ng     vss    vss  sg13_lv_nmos w=64u l=4u ng=32 as=9.86p ad=9.28p ps=77.86u pd=73.28u

*-----------------------------------------------------------------------
* PMOS reference with cascode bias
*-----------------------------------------------------------------------

* 20 uA through XRc drops 0.25 V, which puts the cascode gate below the
* mirror gate and leaves the PMOS mirrors about 0.2 V
XRc     pg     pb     vss    rppd w=0.5u l=24u
* gm/ID 10, 1u keeps the output resistance above 5 M with the cascode
XMp0    p0     pg     vdd    vdd  sg13_lv_pmos w=18u l=1u ng=2 as=5.22p ad=2.61p ps=37.16u pd=18.58u
* gm/ID 14
XMpc0   pg     pb     p0     vdd  sg13_lv_pmos w=20u l=0.5u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u

*-----------------------------------------------------------------------
* outputs, 20 uA each
*-----------------------------------------------------------------------

XMp1    p1     pg     vdd    vdd  sg13_lv_pmos w=18u l=1u ng=2 as=5.22p ad=2.61p ps=37.16u pd=18.58u
XMpc1   icp    pb     p1     vdd  sg13_lv_pmos w=20u l=0.5u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
XMp2    p2     pg     vdd    vdd  sg13_lv_pmos w=18u l=1u ng=2 as=5.22p ad=2.61p ps=37.16u pd=18.58u
XMpc2   icml1  pb     p2     vdd  sg13_lv_pmos w=20u l=0.5u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
XMp3    p3     pg     vdd    vdd  sg13_lv_pmos w=18u l=1u ng=2 as=5.22p ad=2.61p ps=37.16u pd=18.58u
XMpc3   icml2  pb     p3     vdd  sg13_lv_pmos w=20u l=0.5u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u

*-----------------------------------------------------------------------
* wire estimates
*-----------------------------------------------------------------------

Cw_pg   pg     vss    6f
Cw_pb   pb     vss    6f
Cw_icp  icp    vss    20f
Cw_cml1 icml1  vss    20f
Cw_cml2 icml2  vss    20f

.ends bias
