*=======================================================================
* filter.sp  third-order loop filter with a 16-level preset
*=======================================================================

.subckt filter in vtune preset preset0 preset1 preset2 preset3 vdd vss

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
* level chain, 0.333 to 0.625 of vdd in 15 equal steps
*-----------------------------------------------------------------------

* 1.0k in rsil, 1.2 mA at tt. The tap's Thevenin, at most 250 ohm, is
* the larger part of the resistance that C1 sees.
* The chain stays on outside the preset, so the selected tap holds the
* bus near vtune and the output switch stays off with both gates
* reversed, free of subthreshold leakage onto C1.
* R = 7 ohm x l/(w+0.01u) plus 1.1 ohm of heads at w=8u. The heads are
* 6 % of a step and move the levels by up to 1 mV over the corners.
XRtop   vdd    t15    vss    rsil w=8u l=427.8u
XRs15   t15    t14    vss    rsil w=8u l=21.0u
XRs14   t14    t13    vss    rsil w=8u l=21.0u
XRs13   t13    t12    vss    rsil w=8u l=21.0u
XRs12   t12    t11    vss    rsil w=8u l=21.0u
XRs11   t11    t10    vss    rsil w=8u l=21.0u
XRs10   t10    t9     vss    rsil w=8u l=21.0u
XRs9    t9     t8     vss    rsil w=8u l=21.0u
XRs8    t8     t7     vss    rsil w=8u l=21.0u
XRs7    t7     t6     vss    rsil w=8u l=21.0u
XRs6    t6     t5     vss    rsil w=8u l=21.0u
XRs5    t5     t4     vss    rsil w=8u l=21.0u
XRs4    t4     t3     vss    rsil w=8u l=21.0u
XRs3    t3     t2     vss    rsil w=8u l=21.0u
XRs2    t2     t1     vss    rsil w=8u l=21.0u
XRs1    t1     t0     vss    rsil w=8u l=21.0u
XRbot   t0     vss    vss    rsil w=8u l=379.8u

*-----------------------------------------------------------------------
* code decoder
*-----------------------------------------------------------------------

XIc0    c0b    preset0 vdd   vss  sg13g2_inv_1
XIc1    c1b    preset1 vdd   vss  sg13g2_inv_1
XIc2    c2b    preset2 vdd   vss  sg13g2_inv_1
XIc3    c3b    preset3 vdd   vss  sg13g2_inv_1

* predecode, preset[1:0] and preset[3:2]
XIlo0   lo0    preset0 preset1 vdd vss sg13g2_nor2_1
XIlo1   lo1    c0b    preset1 vdd  vss  sg13g2_nor2_1
XIlo2   lo2    preset0 c1b   vdd   vss  sg13g2_nor2_1
XIlo3   lo3    c0b    c1b    vdd   vss  sg13g2_nor2_1
XIhi0   hi0    preset2 preset3 vdd vss sg13g2_nor2_1
XIhi1   hi1    c2b    preset3 vdd  vss  sg13g2_nor2_1
XIhi2   hi2    preset2 c3b   vdd   vss  sg13g2_nor2_1
XIhi3   hi3    c2b    c3b    vdd   vss  sg13g2_nor2_1

* one tap, active low for its PMOS and inverted for its NMOS
XIs0    s0b    lo0    hi0    vdd   vss  sg13g2_nand2_1
XIs1    s1b    lo1    hi0    vdd   vss  sg13g2_nand2_1
XIs2    s2b    lo2    hi0    vdd   vss  sg13g2_nand2_1
XIs3    s3b    lo3    hi0    vdd   vss  sg13g2_nand2_1
XIs4    s4b    lo0    hi1    vdd   vss  sg13g2_nand2_1
XIs5    s5b    lo1    hi1    vdd   vss  sg13g2_nand2_1
XIs6    s6b    lo2    hi1    vdd   vss  sg13g2_nand2_1
XIs7    s7b    lo3    hi1    vdd   vss  sg13g2_nand2_1
XIs8    s8b    lo0    hi2    vdd   vss  sg13g2_nand2_1
XIs9    s9b    lo1    hi2    vdd   vss  sg13g2_nand2_1
XIs10   s10b   lo2    hi2    vdd   vss  sg13g2_nand2_1
XIs11   s11b   lo3    hi2    vdd   vss  sg13g2_nand2_1
XIs12   s12b   lo0    hi3    vdd   vss  sg13g2_nand2_1
XIs13   s13b   lo1    hi3    vdd   vss  sg13g2_nand2_1
XIs14   s14b   lo2    hi3    vdd   vss  sg13g2_nand2_1
XIs15   s15b   lo3    hi3    vdd   vss  sg13g2_nand2_1
XIn0    s0     s0b    vdd    vss   sg13g2_inv_1
XIn1    s1     s1b    vdd    vss   sg13g2_inv_1
XIn2    s2     s2b    vdd    vss   sg13g2_inv_1
XIn3    s3     s3b    vdd    vss   sg13g2_inv_1
XIn4    s4     s4b    vdd    vss   sg13g2_inv_1
XIn5    s5     s5b    vdd    vss   sg13g2_inv_1
XIn6    s6     s6b    vdd    vss   sg13g2_inv_1
XIn7    s7     s7b    vdd    vss   sg13g2_inv_1
XIn8    s8     s8b    vdd    vss   sg13g2_inv_1
XIn9    s9     s9b    vdd    vss   sg13g2_inv_1
XIn10   s10    s10b   vdd    vss   sg13g2_inv_1
XIn11   s11    s11b   vdd    vss   sg13g2_inv_1
XIn12   s12    s12b   vdd    vss   sg13g2_inv_1
XIn13   s13    s13b   vdd    vss   sg13g2_inv_1
XIn14   s14    s14b   vdd    vss   sg13g2_inv_1
XIn15   s15    s15b   vdd    vss   sg13g2_inv_1

*-----------------------------------------------------------------------
* tap switches onto the bus
*-----------------------------------------------------------------------

* Each tap's switch is sized for its own voltage at ss, -40 C and 1.14 V
* (0.38 to 0.71 V), to about 150 ohm there, from op sweeps of 10u
* devices. At 0.6 V of gate drive the NMOS has least resistance at
* L=0.3u (reverse short-channel effect), the PMOS at 0.13 to 0.2u.

* codes 0 to 3, 0.38 to 0.45 V: NMOS alone, 280 ohm per 10u at 0.45 V
XMn0    bus    s0     t0     vss  sg13_lv_nmos w=20u l=0.3u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u
XMn1    bus    s1     t1     vss  sg13_lv_nmos w=20u l=0.3u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u
XMn2    bus    s2     t2     vss  sg13_lv_nmos w=20u l=0.3u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u
XMn3    bus    s3     t3     vss  sg13_lv_nmos w=20u l=0.3u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u

* codes 4 to 7, up to 0.54 V: NMOS alone, 520 ohm per 10u there
XMn4    bus    s4     t4     vss  sg13_lv_nmos w=40u l=0.3u ng=8 as=7.25p ad=5.8p ps=52.9u pd=42.32u
XMn5    bus    s5     t5     vss  sg13_lv_nmos w=40u l=0.3u ng=8 as=7.25p ad=5.8p ps=52.9u pd=42.32u
XMn6    bus    s6     t6     vss  sg13_lv_nmos w=40u l=0.3u ng=8 as=7.25p ad=5.8p ps=52.9u pd=42.32u
XMn7    bus    s7     t7     vss  sg13_lv_nmos w=40u l=0.3u ng=8 as=7.25p ad=5.8p ps=52.9u pd=42.32u

* codes 8 to 11, 0.56 to 0.62 V: both, 1.3k and 3.6k per 10u at 0.62 V
XMn8    bus    s8     t8     vss  sg13_lv_nmos w=60u l=0.3u ng=12 as=10.15p ad=8.7p ps=74.06u pd=63.48u
XMp8    bus    s8b    t8     vdd  sg13_lv_pmos w=80u l=0.2u ng=16 as=13.05p ad=11.6p ps=95.22u pd=84.64u
XMn9    bus    s9     t9     vss  sg13_lv_nmos w=60u l=0.3u ng=12 as=10.15p ad=8.7p ps=74.06u pd=63.48u
XMp9    bus    s9b    t9     vdd  sg13_lv_pmos w=80u l=0.2u ng=16 as=13.05p ad=11.6p ps=95.22u pd=84.64u
XMn10   bus    s10    t10    vss  sg13_lv_nmos w=60u l=0.3u ng=12 as=10.15p ad=8.7p ps=74.06u pd=63.48u
XMp10   bus    s10b   t10    vdd  sg13_lv_pmos w=80u l=0.2u ng=16 as=13.05p ad=11.6p ps=95.22u pd=84.64u
XMn11   bus    s11    t11    vss  sg13_lv_nmos w=60u l=0.3u ng=12 as=10.15p ad=8.7p ps=74.06u pd=63.48u
XMp11   bus    s11b   t11    vdd  sg13_lv_pmos w=80u l=0.2u ng=16 as=13.05p ad=11.6p ps=95.22u pd=84.64u

* codes 12 to 15, 0.65 to 0.71 V: mostly PMOS, 1.4k per 10u at 0.71 V
XMn12   bus    s12    t12    vss  sg13_lv_nmos w=40u l=0.3u ng=8 as=7.25p ad=5.8p ps=52.9u pd=42.32u
XMp12   bus    s12b   t12    vdd  sg13_lv_pmos w=120u l=0.2u ng=24 as=18.85p ad=17.4p ps=137.5u pd=127u
XMn13   bus    s13    t13    vss  sg13_lv_nmos w=40u l=0.3u ng=8 as=7.25p ad=5.8p ps=52.9u pd=42.32u
XMp13   bus    s13b   t13    vdd  sg13_lv_pmos w=120u l=0.2u ng=24 as=18.85p ad=17.4p ps=137.5u pd=127u
XMn14   bus    s14    t14    vss  sg13_lv_nmos w=40u l=0.3u ng=8 as=7.25p ad=5.8p ps=52.9u pd=42.32u
XMp14   bus    s14b   t14    vdd  sg13_lv_pmos w=120u l=0.2u ng=24 as=18.85p ad=17.4p ps=137.5u pd=127u
XMn15   bus    s15    t15    vss  sg13_lv_nmos w=40u l=0.3u ng=8 as=7.25p ad=5.8p ps=52.9u pd=42.32u
XMp15   bus    s15b   t15    vdd  sg13_lv_pmos w=120u l=0.2u ng=24 as=18.85p ad=17.4p ps=137.5u pd=127u

*-----------------------------------------------------------------------
* preset switches
*-----------------------------------------------------------------------

XIpb    presetb preset vdd   vss   sg13g2_inv_2
XIpn    presetn presetb vdd  vss   sg13g2_inv_2

* bus to C1, at most 150 ohm over 0.38 to 0.71 V at ss and -40 C. The
* PMOS drain junctions on C1 leak about 16 pA per um at 105 C, 2 nA in
* all, which the balance trim takes up as a 0.4 ps offset at 46 uA.
XMon    n1     presetn bus   vss  sg13_lv_nmos w=60u l=0.3u ng=12 as=10.15p ad=8.7p ps=74.06u pd=63.48u
XMop    n1     presetb bus   vdd  sg13_lv_pmos w=120u l=0.2u ng=24 as=18.85p ad=17.4p ps=137.5u pd=127u

* R1 and R3 bypasses: vtune would otherwise trail C1 by about 50 ns.
* About 1.5k and 3k charge C2 and C3 with the varactor within 10 ns of
* C1, and the small gates keep the charge they inject on opening to a
* few fC, which C1 then absorbs.
XMbn    in     presetn n1    vss  sg13_lv_nmos w=4u l=0.3u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMbp    in     presetb n1    vdd  sg13_lv_pmos w=8u l=0.2u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
XMvn    vtune  presetn in    vss  sg13_lv_nmos w=2u l=0.3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMvp    vtune  presetb in    vdd  sg13_lv_pmos w=4u l=0.2u as=1.16p ad=1.16p ps=8.58u pd=8.58u

*-----------------------------------------------------------------------
* wire estimates
*-----------------------------------------------------------------------

Cw_in   in     vss    20f
Cw_n1   n1     vss    40f
Cw_vt   vtune  vss    30f
Cw_bus  bus    vss    60f
Cw_pb   presetb vss   15f
Cw_pn   presetn vss   15f

* chain taps to their switches, 3 fF each
Cw_t0   t0     vss    3f
Cw_t1   t1     vss    3f
Cw_t2   t2     vss    3f
Cw_t3   t3     vss    3f
Cw_t4   t4     vss    3f
Cw_t5   t5     vss    3f
Cw_t6   t6     vss    3f
Cw_t7   t7     vss    3f
Cw_t8   t8     vss    3f
Cw_t9   t9     vss    3f
Cw_t10  t10    vss    3f
Cw_t11  t11    vss    3f
Cw_t12  t12    vss    3f
Cw_t13  t13    vss    3f
Cw_t14  t14    vss    3f
Cw_t15  t15    vss    3f

* decoder to the switch gates, 4 fF each
Cw_s0   s0     vss    4f
Cw_s0b  s0b    vss    4f
Cw_s1   s1     vss    4f
Cw_s1b  s1b    vss    4f
Cw_s2   s2     vss    4f
Cw_s2b  s2b    vss    4f
Cw_s3   s3     vss    4f
Cw_s3b  s3b    vss    4f
Cw_s4   s4     vss    4f
Cw_s4b  s4b    vss    4f
Cw_s5   s5     vss    4f
Cw_s5b  s5b    vss    4f
Cw_s6   s6     vss    4f
Cw_s6b  s6b    vss    4f
Cw_s7   s7     vss    4f
Cw_s7b  s7b    vss    4f
Cw_s8   s8     vss    4f
Cw_s8b  s8b    vss    4f
Cw_s9   s9     vss    4f
Cw_s9b  s9b    vss    4f
Cw_s10  s10    vss    4f
Cw_s10b s10b   vss    4f
Cw_s11  s11    vss    4f
Cw_s11b s11b   vss    4f
Cw_s12  s12    vss    4f
Cw_s12b s12b   vss    4f
Cw_s13  s13    vss    4f
Cw_s13b s13b   vss    4f
Cw_s14  s14    vss    4f
Cw_s14b s14b   vss    4f
Cw_s15  s15    vss    4f
Cw_s15b s15b   vss    4f

* predecode lines run the length of the chain
Cw_lo0  lo0    vss    8f
Cw_lo1  lo1    vss    8f
Cw_lo2  lo2    vss    8f
Cw_lo3  lo3    vss    8f
Cw_hi0  hi0    vss    8f
Cw_hi1  hi1    vss    8f
Cw_hi2  hi2    vss    8f
Cw_hi3  hi3    vss    8f

.ends filter
