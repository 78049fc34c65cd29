*=======================================================================
* cp.sp  cascoded current-steering charge pump
*=======================================================================

.subckt cp up upb dn dnb out ibias icp0 icp1 icp2 icp3 icp4 vdd vss

*-----------------------------------------------------------------------
* reference and icp DAC
*-----------------------------------------------------------------------

* XR0 drops 0.3 V, so the cascodes gated from ibias hold the reference
* and every DAC branch at one Vds at every corner
XR0     ibias  ng     vss    rppd w=0.5u l=28.8u

* 32 units of 2u/4u, 0.625 uA a unit, gm/ID 17, each branch with a
* cascode of 0.5u a unit, 2u so its Vt is near that of the units. icp4
* opens the 14-unit branch, which raises every unit mirrored from ng by
* 32/18 while the cascodes keep their current density.
XMrc    ng     ibias  rc     vss  sg13_lv_nmos w=9u l=2u ng=9 as=1.53p ad=1.31p ps=13.4u pd=11.6u
* always-on copy of a bit switch, 0.5u a unit
XMrd    rc     vdd    rs     vss  sg13_lv_nmos w=9u l=0.13u ng=9 as=1.53p ad=1.31p ps=13.4u pd=11.6u
XMref   rs     ng     vss    vss  sg13_lv_nmos w=36u l=4u ng=18 as=5.51p ad=5.22p ps=43.74u pd=41.22u
* range switch, the branch cascode's drain
XMrsw   ng     icp4b  rcxd   vss  sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMrcx   rcxd   ibias  rcx    vss  sg13_lv_nmos w=7u l=2u ng=7 as=1.19p ad=1.02p ps=10.6u pd=9.12u
XMrdx   rcx    vdd    rsx    vss  sg13_lv_nmos w=7u l=0.13u ng=7 as=1.19p ad=1.02p ps=10.6u pd=9.12u
XMrefx  rsx    ng     vss    vss  sg13_lv_nmos w=28u l=4u ng=14 as=4.35p ad=4.06p ps=34.06u pd=32.06u
* icp4 inverter, minimum size
XMrin   icp4b  icp4   vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMrip   icp4b  icp4   vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* Iref = Icp/2 = (21 + icp[3:0]) units, 32/18 of that with icp4 set. A
* step is 4.8 % at codes 0 and 16 and 3.7 % across the range change, and
* the range is 64/21 = 3.05:1, with code 16 at 46.7 uA. Every branch,
* reference and base included, has a switch of 0.5u a unit below its own
* cascode, so each unit sees the same Vds, since one shared cascode moved
* the end codes by +3 and -1 %.
XMdac   db     ng     vss    vss  sg13_lv_nmos w=42u l=4u ng=21 as=6.67p ad=6.09p ps=52.52u pd=48.94u
XMdac0  dac0   ng     vss    vss  sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdac1  dac1   ng     vss    vss  sg13_lv_nmos w=4u l=4u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMdac2  dac2   ng     vss    vss  sg13_lv_nmos w=8u l=4u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XMdac3  dac3   ng     vss    vss  sg13_lv_nmos w=16u l=4u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u

* switches below the cascodes, 0.5u a unit so every unit drops the same
XMswb   db     vdd    cb     vss  sg13_lv_nmos w=10.5u l=0.13u ng=7 as=1.78p ad=1.52p ps=15.4u pd=13.2u
XMsw0   dac0   icp0   c0     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMsw1   dac1   icp1   c1     vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMsw2   dac2   icp2   c2     vss  sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMsw3   dac3   icp3   c3     vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u

* cascodes at the density of XMrc and XMrcx
XMdcb   vbp    ibias  cb     vss  sg13_lv_nmos w=10.5u l=2u ng=7 as=1.78p ad=1.52p ps=15.4u pd=13.2u
XMdc0   vbp    ibias  c0     vss  sg13_lv_nmos w=0.5u l=2u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMdc1   vbp    ibias  c1     vss  sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdc2   vbp    ibias  c2     vss  sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdc3   vbp    ibias  c3     vss  sg13_lv_nmos w=4u l=2u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u

*-----------------------------------------------------------------------
* PMOS reference, cascoded diode
*-----------------------------------------------------------------------

* half of XMup and XMupc at Iref, so the same Vds through the shared
* cascode gate
XMpd    pd1    vbp    vdd    vdd  sg13_lv_pmos w=30u l=1u ng=6 as=5.8p ad=4.35p ps=42.32u pd=31.74u
XMpdc   vbp    vbpc   pd1    vdd  sg13_lv_pmos w=40u l=0.5u ng=8 as=7.25p ad=5.8p ps=52.9u pd=42.32u

* copies of XMup and XMupc that feed the NMOS reference
XMp2    p21    vbp    vdd    vdd  sg13_lv_pmos w=60u l=1u ng=12 as=10.15p ad=8.7p ps=74.06u pd=63.48u
XMp2c   vbn    vbpc   p21    vdd  sg13_lv_pmos w=80u l=0.5u ng=16 as=13.05p ad=11.6p ps=95.22u pd=84.64u

*-----------------------------------------------------------------------
* NMOS reference
*-----------------------------------------------------------------------

* XMnd copies XMdn
XMnd    nd1    vbn    vss    vss  sg13_lv_nmos w=30u l=2u ng=6 as=5.8p ad=4.35p ps=42.32u pd=31.74u

* copy of XMdnc
XMndc   vbn    vbnc   nd1    vss  sg13_lv_nmos w=60u l=1u ng=12 as=10.15p ad=8.7p ps=74.06u pd=63.48u

*-----------------------------------------------------------------------
* cascode gate bias
*-----------------------------------------------------------------------

* XMbn mirrors XMref rather than vbn, to avoid a second, zero-current
* state of the vbpc and vbn loop. The long diodes set about 0.2 V across
* the sources.
* 8 units, 5 uA
XMbn    vbpc   ng     vss    vss  sg13_lv_nmos w=16u l=4u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u
XMbpd   vbpc   vbpc   vdd    vdd  sg13_lv_pmos w=8u l=4u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
* Icp/10
XMbp    vbnc   vbp    vdd    vdd  sg13_lv_pmos w=6u l=1u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMbnd   vbnc   vbnc   vss    vss  sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u

*-----------------------------------------------------------------------
* output sources and steering switches
*-----------------------------------------------------------------------

* gm/ID 12, large area for matching
XMup    su1    vbp    vdd    vdd  sg13_lv_pmos w=60u l=1u ng=12 as=10.15p ad=8.7p ps=74.06u pd=63.48u
* gm/ID 14, saturated from about 0.1 V
XMupc   su     vbpc   su1    vdd  sg13_lv_pmos w=80u l=0.5u ng=16 as=13.05p ad=11.6p ps=95.22u pd=84.64u
* wide against body effect, 30 mV at 0.80 V in slow
XMupo   out    upb    su     vdd  sg13_lv_pmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XMupd   dum    up     su     vdd  sg13_lv_pmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u

* gm/ID 12
XMdn    sd1    vbn    vss    vss  sg13_lv_nmos w=30u l=2u ng=6 as=5.8p ad=4.35p ps=42.32u pd=31.74u
* gm/ID 17, 1u for output resistance
XMdnc   sd     vbnc   sd1    vss  sg13_lv_nmos w=60u l=1u ng=12 as=10.15p ad=8.7p ps=74.06u pd=63.48u
* wide against body effect, 30 mV at 0.35 V in slow
XMdno   out    dn     sd     vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMdnd   dum    dnb    sd     vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u

*-----------------------------------------------------------------------
* dummy follower
*-----------------------------------------------------------------------

* NMOS and PMOS pairs each steer a mirror into dum, so a pair that runs
* out of headroom drops out without upsetting the other
* 10 uA tail, 16 units
XMfnt   fnt    ng     vss    vss  sg13_lv_nmos w=32u l=4u ng=16 as=5.22p ad=4.64p ps=41.22u pd=36.64u
* gm/ID 13, long L for low Vt
XMfn1   fa     out    fnt    vss  sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMfn2   fb     dum    fnt    vss  sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* diode loads, gm/ID 9
XMfla   fa     fa     vdd    vdd  sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMflb   fb     fb     vdd    vdd  sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* 10 uA tail at nominal Icp
XMfpt   fpt    vbp    vdd    vdd  sg13_lv_pmos w=13u l=1u ng=2 as=3.77p ad=1.885p ps=27.16u pd=13.58u
* gm/ID 15
XMfp1   fc     out    fpt    vdd  sg13_lv_pmos w=11u l=1u as=3.19p ad=3.19p ps=22.58u pd=22.58u
XMfp2   fd     dum    fpt    vdd  sg13_lv_pmos w=11u l=1u as=3.19p ad=3.19p ps=22.58u pd=22.58u
* diode loads, gm/ID 12
XMflc   fc     fc     vss    vss  sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMfld   fd     fd     vss    vss  sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* output mirrors, 2:1, +/-20 uA into dum
XMfoa   fop    fa     vdd    vdd  sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
XMfob   fe     fb     vdd    vdd  sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMfle   fe     fe     vss    vss  sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMfoe   fon    fe     vss    vss  sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMfoc   fon    fc     vss    vss  sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMfod   ff     fd     vss    vss  sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMflf   ff     ff     vdd    vdd  sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMfof   fop    ff     vdd    vdd  sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u

* Output cascodes on the pump biases hold the mirror drains still over the
* window. Without them dum sat up to 30 mV below out, and the charge that
* su and sd then shared at each switching gave 0.8 fC a cycle of net down.
* Both run at the current density of XMupc and XMdnc.
XMfcp   dum    vbpc   fop    vdd  sg13_lv_pmos w=36u l=0.5u ng=4 as=7.83p ad=5.22p ps=55.74u pd=37.16u
XMfcn   dum    vbnc   fon    vss  sg13_lv_nmos w=26u l=1u ng=2 as=7.54p ad=3.77p ps=53.16u pd=26.58u

* 2 pF holds dum through up or dn pulses beyond the follower slew and
* sets the dominant pole
XCdum   dum    vss    cap_cmim w=36.5u l=36.5u

*-----------------------------------------------------------------------
* wire estimates
*-----------------------------------------------------------------------

Cw_out  out    vss    10f
Cw_su   su     vss    5f
Cw_sd   sd     vss    5f
Cw_dum  dum    vss    5f
Cw_vbp  vbp    vss    8f
Cw_vbn  vbn    vss    8f
Cw_ng   ng     vss    8f
Cw_dac  vbp    vss    4f   $ DAC branch drains

.ends cp
