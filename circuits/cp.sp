*=======================================================================
* cp.sp  cascoded current-steering charge pump
*=======================================================================

.subckt cp up upb dn dnb out ibias vref icp0 icp1 icp2 icp3 icp4 icp5 vdd vss

*-----------------------------------------------------------------------
* reference current, vref across an R1 copy
*-----------------------------------------------------------------------

* Same rppd as the filter's R1, so Iref = vref / R (16.8 uA at tt) and
* Icp x R1 hold over the corners
XRref   vr     vss    vss    rppd w=1u l=92.6u

* ibias diode and a 10 uA copy for the amplifier tail
XMbd    ibias  ibias  vss    vss  sg13_lv_nmos w=8u l=2u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XMbm    tg     ibias  vss    vss  sg13_lv_nmos w=4u l=2u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
* gm/ID 15, 0.23 V left above the pair's sources in slow
XMtd    tg     tg     vdd    vdd  sg13_lv_pmos w=20u l=1u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
XMt     ts     tg     vdd    vdd  sg13_lv_pmos w=20u l=1u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u

* PMOS pair for the 0.40 V input, gm/ID 14, 128 um2 for about 0.3 mV of
* offset. The loads are 8u long for gain, since pg and ob sit up to
* 0.16 V apart over the corners and that difference over the gain is
* the offset.
XMia    pg     vref   ts     vdd  sg13_lv_pmos w=32u l=4u ng=4 as=6.96p ad=4.64p ps=51.48u pd=34.32u
XMib    ob     vr     ts     vdd  sg13_lv_pmos w=32u l=4u ng=4 as=6.96p ad=4.64p ps=51.48u pd=34.32u
XMla    ob     ob     vss    vss  sg13_lv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMlb    pg     ob     vss    vss  sg13_lv_nmos w=2u l=8u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* Drive and copy at gm/ID 6, so pg sits 0.6 to 0.7 V below vdd, inside
* the amplifier's output range at every corner. 4u long, so the 0.05 V
* step of iin at a range change moves the copy by about 0.1 %.
XMvi    vr     pg     vdd    vdd  sg13_lv_pmos w=16u l=4u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
XMvc    iin    pg     vdd    vdd  sg13_lv_pmos w=16u l=4u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u

* 4 pF at pg sets the dominant pole, 64 to 73 deg of margin against the
* pole of ob, and returns pg to vdd so that supply steps move it along
XCc     pg     vdd    cap_cmim w=51.6u l=51.6u

*-----------------------------------------------------------------------
* NMOS reference and icp DAC
*-----------------------------------------------------------------------

* XR0 drops 0.24 V, so the cascodes gated from iin hold the reference and
* every DAC branch at one Vds at every corner. At 0.3 V the reference
* cascode left saturation at the low range's 0.26 V of ng, and the range
* ratio fell 1 % short of 40/16.
XR0     iin    ng     vss    rppd w=0.5u l=28.1u

* 2u/4u units, gm/ID 17, each branch with a cascode of 0.5u a unit, 2u
* long so its Vt is near that of the units. The reference has 40 units
* and icp5 opens the 24-unit branch, which raises every unit mirrored
* from ng by 40/16 while the cascodes keep their current density.
XMrc    ng     iin    rc     vss  sg13_lv_nmos w=8u l=2u ng=8 as=1.45p ad=1.16p ps=12.9u pd=10.32u
* always-on copy of a bit switch, 0.5u a unit
XMrd    rc     vdd    rs     vss  sg13_lv_nmos w=8u l=0.13u ng=8 as=1.45p ad=1.16p ps=12.9u pd=10.32u
XMref   rs     ng     vss    vss  sg13_lv_nmos w=32u l=4u ng=16 as=5.22p ad=4.64p ps=41.22u pd=36.64u
* range switch, the branch cascode's drain
XMrsw   ng     icp5b  rcxd   vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMrcx   rcxd   iin    rcx    vss  sg13_lv_nmos w=12u l=2u ng=12 as=2.03p ad=1.74p ps=18.06u pd=15.48u
XMrdx   rcx    vdd    rsx    vss  sg13_lv_nmos w=12u l=0.13u ng=12 as=2.03p ad=1.74p ps=18.06u pd=15.48u
XMrefx  rsx    ng     vss    vss  sg13_lv_nmos w=48u l=4u ng=24 as=7.54p ad=6.96p ps=59.54u pd=54.96u
* icp5 inverter, minimum size
XMrin   icp5b  icp5   vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMrip   icp5b  icp5   vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* The DAC sinks (22 + icp[4:0]) units from vbp, and Icp is twice that.
* The unit is Iref / 40, or Iref / 16 with icp5 set, so Icp runs 6:1
* (18.6 to 111 uA at tt) in steps of at most 1/22 (4.5 %), and 3.8 %
* across the range change. Every branch, reference and base included, has
* a switch of 0.5u a unit below its own cascode, so each unit sees the
* same Vds, since one shared cascode moved the end codes by +3 and -1 %.
XMdac   db     ng     vss    vss  sg13_lv_nmos w=44u l=4u ng=22 as=6.96p ad=6.38p ps=54.96u pd=50.38u
XMdac0  dac0   ng     vss    vss  sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdac1  dac1   ng     vss    vss  sg13_lv_nmos w=4u l=4u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMdac2  dac2   ng     vss    vss  sg13_lv_nmos w=8u l=4u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XMdac3  dac3   ng     vss    vss  sg13_lv_nmos w=16u l=4u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u
XMdac4  dac4   ng     vss    vss  sg13_lv_nmos w=32u l=4u ng=16 as=5.22p ad=4.64p ps=41.22u pd=36.64u

* switches below the cascodes, 0.5u a unit so every unit drops the same
XMswb   db     vdd    cb     vss  sg13_lv_nmos w=11u l=0.13u ng=11 as=1.74p ad=1.74p ps=15.48u pd=15.48u
XMsw0   dac0   icp0   c0     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMsw1   dac1   icp1   c1     vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMsw2   dac2   icp2   c2     vss  sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMsw3   dac3   icp3   c3     vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMsw4   dac4   icp4   c4     vss  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u

* cascodes at the density of XMrc and XMrcx
XMdcb   vbp    iin    cb     vss  sg13_lv_nmos w=11u l=2u ng=11 as=1.74p ad=1.74p ps=15.48u pd=15.48u
XMdc0   vbp    iin    c0     vss  sg13_lv_nmos w=0.5u l=2u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMdc1   vbp    iin    c1     vss  sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdc2   vbp    iin    c2     vss  sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdc3   vbp    iin    c3     vss  sg13_lv_nmos w=4u l=2u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMdc4   vbp    iin    c4     vss  sg13_lv_nmos w=8u l=2u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u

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
* 8 units, 3.4 or 8.4 uA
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
* 16 units, 6.7 or 16.8 uA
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
Cw_iin  iin    vss    8f
Cw_vr   vr     vss    6f
Cw_pg   pg     vss    6f
Cw_vref vref   vss    4f
Cw_dac  vbp    vss    4f   $ DAC branch drains

.ends cp
