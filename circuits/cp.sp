*=======================================================================
* cp.sp  cascoded current-steering charge pump
*=======================================================================

.subckt cp up upb dn dnb out ibias icp0 icp1 icp2 icp3 icp4 trim0 trim1 trim2 trim3 trim4 vdd vss

*-----------------------------------------------------------------------
* reference and icp DAC
*-----------------------------------------------------------------------

* XR0 drops 0.3 V, so the cascodes XMrc and XMdc, gated from ibias, hold
* XMref and the DAC at one Vds at every corner
XR0     ibias  ng     vss    rppd w=0.5u l=28.8u
* 0.5u a unit, 2u so its Vt is near that of XMref
XMrc    ng     ibias  rs     vss  sg13_lv_nmos w=16u l=2u ng=16 as=2.61p ad=2.32p ps=23.22u pd=20.64u
* 32 units of 2u/4u, 0.625 uA a unit, gm/ID 17
XMref   rs     ng     vss    vss  sg13_lv_nmos w=64u l=4u ng=32 as=9.86p ad=9.28p ps=77.86u pd=73.28u

* Iref = (26 + icp) units = Icp/2, so a code step is 3.7 % at code 0 and
* 2.7 % at code 10, the nominal 46 uA. Every DAC device is built of the
* 2u/4u unit finger to hold the ratios, since single narrow devices came
* out a few percent off.
* 36 units at code 10, as dense as XMrc
XMdc    vbp    ibias  dtop   vss  sg13_lv_nmos w=18u l=2u ng=18 as=2.9p ad=2.61p ps=25.8u pd=23.22u
XMdac   dtop   ng     vss    vss  sg13_lv_nmos w=52u l=4u ng=26 as=8.12p ad=7.54p ps=64.12u pd=59.54u
XMdac0  dac0   ng     vss    vss  sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdac1  dac1   ng     vss    vss  sg13_lv_nmos w=4u l=4u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMdac2  dac2   ng     vss    vss  sg13_lv_nmos w=8u l=4u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XMdac3  dac3   ng     vss    vss  sg13_lv_nmos w=16u l=4u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u
XMdac4  dac4   ng     vss    vss  sg13_lv_nmos w=32u l=4u ng=16 as=5.22p ad=4.64p ps=41.22u pd=36.64u

* bit switches, under 7 mV drop in ss at -40 C
XMsw0   dtop   icp0   dac0   vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMsw1   dtop   icp1   dac1   vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMsw2   dtop   icp2   dac2   vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMsw3   dtop   icp3   dac3   vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMsw4   dtop   icp4   dac4   vss  sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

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
* NMOS reference with balance trim
*-----------------------------------------------------------------------

* XMnd copies XMdn. The trim adds diode width in 0.46 % steps, so a higher
* code lowers Idn (+6.5 % at code 0, -5.3 % at code 31).
XMnd    nd1    vbn    vss    vss  sg13_lv_nmos w=30u l=2u ng=6 as=5.8p ad=4.35p ps=42.32u pd=31.74u
XMtr0   tr0    vbn    vss    vss  sg13_lv_nmos w=0.15u l=2u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMtr1   tr1    vbn    vss    vss  sg13_lv_nmos w=0.3u l=2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMtr2   tr2    vbn    vss    vss  sg13_lv_nmos w=0.6u l=2u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMtr3   tr3    vbn    vss    vss  sg13_lv_nmos w=1.2u l=2u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMtr4   tr4    vbn    vss    vss  sg13_lv_nmos w=2.4u l=2u as=0.696p ad=0.696p ps=5.38u pd=5.38u

* trim switches, under 5 mV drop in ss at -40 C
XMts0   nd1    trim0  tr0    vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMts1   nd1    trim1  tr1    vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMts2   nd1    trim2  tr2    vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMts3   nd1    trim3  tr3    vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMts4   nd1    trim4  tr4    vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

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
* copy of trim bit 4 and its switch, so that code 16 balances with every
* narrow-width effect matched
XMdnx   dnx    vbn    vss    vss  sg13_lv_nmos w=2.4u l=2u as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMdsx   sd1    vdd    dnx    vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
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

.ends cp
