*=======================================================================
* capbank.sp  4-bit switched tank capacitor bank
*=======================================================================

.subckt capbank a b band0 band1 band2 band3 vss

*-----------------------------------------------------------------------
* bit 0
*-----------------------------------------------------------------------

* 52 fF unit, 30 to 47 MHz a step from band 15 to band 0 at tt.
* The unit is 4 % above its binary share because the fixed parasitics
* of its switch node weigh more at this size.
XC0a    a     s0a   cap_cmim w=5.88u l=5.88u
XC0b    b     s0b   cap_cmim w=5.88u l=5.88u
* 40 ohm on, Q 21 with the unit at 3.6 GHz
XM0a    s0a   band0 vss   vss   sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM0b    s0b   band0 vss   vss   sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* 40k holds an off switch node at the tank DC level, so its junction
* stays reverse biased over the swing
XR0a    a     s0a   vss   rppd w=0.5u l=77u
XR0b    b     s0b   vss   rppd w=0.5u l=77u

*-----------------------------------------------------------------------
* bit 1
*-----------------------------------------------------------------------

* two units
XC1a    a     s1a   cap_cmim w=8.19u l=8.19u
XC1b    b     s1b   cap_cmim w=8.19u l=8.19u
* switch scaled with the capacitor
XM1a    s1a   band1 vss   vss   sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XM1b    s1b   band1 vss   vss   sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
* node bias
XR1a    a     s1a   vss   rppd w=0.5u l=77u
XR1b    b     s1b   vss   rppd w=0.5u l=77u

*-----------------------------------------------------------------------
* bit 2
*-----------------------------------------------------------------------

* four units
XC2a    a     s2a   cap_cmim w=11.55u l=11.55u
XC2b    b     s2b   cap_cmim w=11.55u l=11.55u
* switch scaled with the capacitor
XM2a    s2a   band2 vss   vss   sg13_lv_nmos w=64u l=0.13u ng=16 as=13.4p ad=12.2p ps=78.68u pd=70.08u
XM2b    s2b   band2 vss   vss   sg13_lv_nmos w=64u l=0.13u ng=16 as=13.4p ad=12.2p ps=78.68u pd=70.08u
* node bias
XR2a    a     s2a   vss   rppd w=0.5u l=77u
XR2b    b     s2b   vss   rppd w=0.5u l=77u

*-----------------------------------------------------------------------
* bit 3
*-----------------------------------------------------------------------

* eight units, trimmed 0.7 % to keep the step into band 8 even
XC3a    a     s3a   cap_cmim w=16.27u l=16.27u
XC3b    b     s3b   cap_cmim w=16.27u l=16.27u
* switch scaled with the capacitor
XM3a    s3a   band3 vss   vss   sg13_lv_nmos w=128u l=0.13u ng=32 as=25.5p ad=24.3p ps=148.8u pd=140.2u
XM3b    s3b   band3 vss   vss   sg13_lv_nmos w=128u l=0.13u ng=32 as=25.5p ad=24.3p ps=148.8u pd=140.2u
* node bias
XR3a    a     s3a   vss   rppd w=0.5u l=77u
XR3b    b     s3b   vss   rppd w=0.5u l=77u

*-----------------------------------------------------------------------
* wire estimates
*-----------------------------------------------------------------------

Cw_a    a     vss   8f
Cw_b    b     vss   8f
Cw_s3a  s3a   vss   4f
Cw_s3b  s3b   vss   4f
Cw_s2a  s2a   vss   2f
Cw_s2b  s2b   vss   2f

.ends capbank
