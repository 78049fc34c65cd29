*=======================================================================
* filter.sp  third-order passive loop filter with preset
*=======================================================================

.subckt filter in vtune preset preset_low preset_high vdd vss

*-----------------------------------------------------------------------
* loop filter, 46 uA and 115 MHz/V
*-----------------------------------------------------------------------

* zero at 69 kHz, R1 24k sets the 1 MHz bandwidth
XR1     in     n1     vss    rppd w=1u l=92.6u
XC1a    n1     vss    cap_cmim w=126.5u l=126.5u
XC1b    n1     vss    cap_cmim w=126.5u l=126.5u
XC1c    n1     vss    cap_cmim w=126.5u l=126.5u
XC1d    n1     vss    cap_cmim w=126.5u l=126.5u

* 1.9 pF, pole near 3.6 MHz
XC2     in     vss    cap_cmim w=35.6u l=35.6u

* 13.4k and 1.2 pF, pole at 9.9 MHz, which with the varactor feed (40k
* into about 0.4 pF) still leaves 61 deg of margin
XR3     in     vtune  vss    rppd w=1u l=51.6u
XC3     vtune  vss    cap_cmim w=28.3u l=28.3u

*-----------------------------------------------------------------------
* preset references, 0.625, 0.479 and 0.333 of vdd
*-----------------------------------------------------------------------

* 12k chain, 100 uA from vdd; vmid's 3k Thevenin against C1 sets the
* preset time, and the two outer taps sit inside the window comparators'
* thresholds so that Kvco can be counted at two known tuning voltages
XRtop   vdd    vhigh  vss    rppd w=1u l=17.24u
XRhm    vhigh  vmid   vss    rppd w=1u l=6.71u
XRml    vmid   vlow   vss    rppd w=1u l=6.70u
XRbot   vlow   vss    vss    rppd w=1u l=15.32u
XCmid   vmid   vss    cap_cmim w=57.7u l=57.7u
XChigh  vhigh  vss    cap_cmim w=57.7u l=57.7u
XClow   vlow   vss    cap_cmim w=57.7u l=57.7u

*-----------------------------------------------------------------------
* preset switches
*-----------------------------------------------------------------------

* wide because each half is barely on at 0.57 V in ss at -40 C, where
* the preset still settles to 5 mV in 1.9 us
XMpn    n1     preset vmid   vss  sg13_lv_nmos w=30u l=0.13u ng=12 as=5.075p ad=4.35p ps=39.06u pd=33.48u
XMpp    n1     presetb vmid   vdd  sg13_lv_pmos w=60u l=0.13u ng=24 as=9.425p ad=8.7p ps=72.54u pd=66.96u
* preset inverter, static, so near minimum size
XMin    presetb preset vss    vss  sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMip    presetb preset vdd    vdd  sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* low and high levels, the same gates as the vmid switch
XMln    n1     preset_low vlow  vss  sg13_lv_nmos w=30u l=0.13u ng=12 as=5.075p ad=4.35p ps=39.06u pd=33.48u
XMlp    n1     preset_lowb vlow vdd  sg13_lv_pmos w=60u l=0.13u ng=24 as=9.425p ad=8.7p ps=72.54u pd=66.96u
XMlin   preset_lowb preset_low vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMlip   preset_lowb preset_low vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMhn    n1     preset_high vhigh vss sg13_lv_nmos w=30u l=0.13u ng=12 as=5.075p ad=4.35p ps=39.06u pd=33.48u
XMhp    n1     preset_highb vhigh vdd sg13_lv_pmos w=60u l=0.13u ng=24 as=9.425p ad=8.7p ps=72.54u pd=66.96u
XMhin   preset_highb preset_high vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMhip   preset_highb preset_high vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

*-----------------------------------------------------------------------
* wire estimates
*-----------------------------------------------------------------------

Cw_in   in     vss    20f
Cw_n1   n1     vss    20f
Cw_vt   vtune  vss    30f
Cw_vmid vmid   vss    10f
Cw_vlow vlow   vss    10f
Cw_vhi  vhigh  vss    10f

.ends filter
