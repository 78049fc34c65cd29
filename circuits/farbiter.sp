*=======================================================================
* farbiter.sp  offset arbiter flagging a large phase error
*=======================================================================

.subckt farbiter ref div far trim0 trim1 trim2 trim3 trim4 trim5 vdd vss

*-----------------------------------------------------------------------
* input buffers, as in the sampler
*-----------------------------------------------------------------------
* Each input is one inv_1 gate, the sampler's own load, which takes
* 4.5 fC over a full swing on ref (3.7 fF at tt; a 50 ps ramp into the
* schematic, working copy of b8c0389).
XMri1n  refn  ref   vss  vss  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  as=0.252p  ad=0.252p  ps=2.16u  pd=2.16u  $ inv_1 input load
XMri1p  refn  ref   vdd  vdd  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  as=0.381p  ad=0.381p  ps=2.92u  pd=2.92u  $ inv_1 input load
XMri2n  refa  refn  vss  vss  sg13_lv_nmos  w=1.48u  l=0.13u  ng=2  as=0.503p  ad=0.281p  ps=4.32u  pd=2.24u  $ sampler's size, so the two paths track
XMri2p  refa  refn  vdd  vdd  sg13_lv_pmos  w=2.24u  l=0.13u  ng=2  as=0.762p  ad=0.426p  ps=5.84u  pd=3.00u  $ sampler's size, so the two paths track

XMdi1n  divn  div   vss  vss  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  as=0.252p  ad=0.252p  ps=2.16u  pd=2.16u  $ matches ref side
XMdi1p  divn  div   vdd  vdd  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  as=0.381p  ad=0.381p  ps=2.92u  pd=2.92u  $ matches ref side
XMdi2n  diva  divn  vss  vss  sg13_lv_nmos  w=1.48u  l=0.13u  ng=2  as=0.503p  ad=0.281p  ps=4.32u  pd=2.24u  $ matches ref side
XMdi2p  diva  divn  vdd  vdd  sg13_lv_pmos  w=2.24u  l=0.13u  ng=2  as=0.762p  ad=0.426p  ps=5.84u  pd=3.00u  $ matches ref side

*-----------------------------------------------------------------------
* balance trim copy
*-----------------------------------------------------------------------
* The sampler's trim bank again, on the same trim bits, so the flag's
* threshold moves with the sampler's decision point at every code.
XMds0   divn  trimb0 dx0   vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  as=0.043p  ad=0.043p  ps=0.88u  pd=0.88u  $ sampler's unit switch
XMdc0   vss   dx0   vss   vss  sg13_lv_nmos  w=0.30u  l=0.30u  ng=1  as=0.087p  ad=0.087p  ps=1.18u  pd=1.18u  $ sampler's unit plate
XMds1   divn  trimb1 dx1   vdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=2  as=0.087p  ad=0.087p  ps=1.76u  pd=1.76u  $ 2 unit switches
XMdc1   vss   dx1   vss   vss  sg13_lv_nmos  w=0.60u  l=0.30u  ng=2  as=0.174p  ad=0.174p  ps=2.36u  pd=2.36u  $ 2 unit plates
XMds2   divn  trimb2 dx2   vdd  sg13_lv_pmos  w=0.60u  l=0.13u  ng=4  as=0.174p  ad=0.174p  ps=3.52u  pd=3.52u  $ 4 unit switches
XMdc2   vss   dx2   vss   vss  sg13_lv_nmos  w=1.20u  l=0.30u  ng=4  as=0.348p  ad=0.348p  ps=4.72u  pd=4.72u  $ 4 unit plates
XMds3   divn  trimb3 dx3   vdd  sg13_lv_pmos  w=1.20u  l=0.13u  ng=8  as=0.348p  ad=0.348p  ps=7.04u  pd=7.04u  $ 8 unit switches
XMdc3   vss   dx3   vss   vss  sg13_lv_nmos  w=2.40u  l=0.30u  ng=8  as=0.696p  ad=0.696p  ps=9.44u  pd=9.44u  $ 8 unit plates
XMds4   divn  trimb4 dx4   vdd  sg13_lv_pmos  w=2.40u  l=0.13u  ng=16 as=0.696p  ad=0.696p  ps=14.08u  pd=14.08u  $ 16 unit switches
XMdc4   vss   dx4   vss   vss  sg13_lv_nmos  w=4.80u  l=0.30u  ng=16 as=1.392p  ad=1.392p  ps=18.88u  pd=18.88u  $ 16 unit plates
XMds5   divn  trimb5 dx5   vdd  sg13_lv_pmos  w=4.80u  l=0.13u  ng=32 as=1.392p  ad=1.392p  ps=28.16u  pd=28.16u  $ 32 unit switches
XMdc5   vss   dx5   vss   vss  sg13_lv_nmos  w=9.60u  l=0.30u  ng=32 as=2.784p  ad=2.784p  ps=37.76u  pd=37.76u  $ 32 unit plates

* fixed copy on the ref side, as in the sampler
XMrs0   refn  vdd   rx0   vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  as=0.043p  ad=0.043p  ps=0.88u  pd=0.88u  $ as div side
XMrc0   vss   rx0   vss   vss  sg13_lv_nmos  w=0.30u  l=0.30u  ng=1  as=0.087p  ad=0.087p  ps=1.18u  pd=1.18u  $ as div side
XMrs1   refn  vss   rx1   vdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=2  as=0.087p  ad=0.087p  ps=1.76u  pd=1.76u  $ as div side
XMrc1   vss   rx1   vss   vss  sg13_lv_nmos  w=0.60u  l=0.30u  ng=2  as=0.174p  ad=0.174p  ps=2.36u  pd=2.36u  $ as div side
XMrs2   refn  vss   rx2   vdd  sg13_lv_pmos  w=0.60u  l=0.13u  ng=4  as=0.174p  ad=0.174p  ps=3.52u  pd=3.52u  $ as div side
XMrc2   vss   rx2   vss   vss  sg13_lv_nmos  w=1.20u  l=0.30u  ng=4  as=0.348p  ad=0.348p  ps=4.72u  pd=4.72u  $ as div side
XMrs3   refn  vdd   rx3   vdd  sg13_lv_pmos  w=1.20u  l=0.13u  ng=8  as=0.348p  ad=0.348p  ps=7.04u  pd=7.04u  $ as div side
XMrc3   vss   rx3   vss   vss  sg13_lv_nmos  w=2.40u  l=0.30u  ng=8  as=0.696p  ad=0.696p  ps=9.44u  pd=9.44u  $ as div side
XMrs4   refn  vdd   rx4   vdd  sg13_lv_pmos  w=2.40u  l=0.13u  ng=16 as=0.696p  ad=0.696p  ps=14.08u  pd=14.08u  $ as div side
XMrc4   vss   rx4   vss   vss  sg13_lv_nmos  w=4.80u  l=0.30u  ng=16 as=1.392p  ad=1.392p  ps=18.88u  pd=18.88u  $ as div side
XMrs5   refn  vdd   rx5   vdd  sg13_lv_pmos  w=4.80u  l=0.13u  ng=32 as=1.392p  ad=1.392p  ps=28.16u  pd=28.16u  $ as div side
XMrc5   vss   rx5   vss   vss  sg13_lv_nmos  w=9.60u  l=0.30u  ng=32 as=2.784p  ad=2.784p  ps=37.76u  pd=37.76u  $ as div side

*-----------------------------------------------------------------------
* offset
*-----------------------------------------------------------------------
* Ten more trim units, always on, slow the ref side, so the arbiter ties
* later in div than the sampler does at the same code: 37.9 ps at tt,
* 51.4 ps at slow and 29.4 ps at fast (sampler bench on the schematic,
* working copy of b8c0389). A unit moves the tie by about 3.8 ps at tt,
* more than a trim code moves diva's crossing (2.71 ps).
XMos    refn  vss   ox    vdd  sg13_lv_pmos  w=1.50u  l=0.13u  ng=10 as=0.435p  ad=0.435p  ps=8.80u  pd=8.80u  $ 10 unit switches
XMoc    vss   ox    vss   vss  sg13_lv_nmos  w=3.00u  l=0.30u  ng=10 as=0.870p  ad=0.870p  ps=11.80u  pd=11.80u  $ 10 unit plates

Cw_trim  divn  vss  2f  $ est. wire, trim bank
Cw_trimr refn  vss  3f  $ est. wire, copy bank and offset units

*-----------------------------------------------------------------------
* NAND arbiter
*-----------------------------------------------------------------------
* The first input to rise pulls its own side low (gref low: ref first).
XMarp1  gref  refa  vdd    vdd  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  as=0.381p  ad=0.381p  ps=2.92u  pd=2.92u  $ sampler's latch
XMarp2  gref  gdiv  vdd    vdd  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  as=0.381p  ad=0.381p  ps=2.92u  pd=2.92u  $ sampler's latch
XMarn1  gref  refa  sref   vss  sg13_lv_nmos  w=1.48u  l=0.13u  ng=1  as=0.503p  ad=0.503p  ps=3.64u  pd=3.64u  $ sampler's latch
XMarn2  sref  gdiv  vss    vss  sg13_lv_nmos  w=1.48u  l=0.13u  ng=1  as=0.503p  ad=0.503p  ps=3.64u  pd=3.64u  $ sampler's latch

XMadp1  gdiv  diva  vdd    vdd  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  as=0.381p  ad=0.381p  ps=2.92u  pd=2.92u  $ mirror of ref side
XMadp2  gdiv  gref  vdd    vdd  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  as=0.381p  ad=0.381p  ps=2.92u  pd=2.92u  $ mirror of ref side
XMadn1  gdiv  diva  sdiv   vss  sg13_lv_nmos  w=1.48u  l=0.13u  ng=1  as=0.503p  ad=0.503p  ps=3.64u  pd=3.64u  $ mirror of ref side
XMadn2  sdiv  gref  vss    vss  sg13_lv_nmos  w=1.48u  l=0.13u  ng=1  as=0.503p  ad=0.503p  ps=3.64u  pd=3.64u  $ mirror of ref side

*-----------------------------------------------------------------------
* metastability filter
*-----------------------------------------------------------------------
XMfdp   fdiv  gdiv  gref  vdd  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u  $ sampler's filter
XMfdn   fdiv  gdiv  vss   vss  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u  $ sampler's filter
XMfrp   fref  gref  gdiv  vdd  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u  $ mirror of div side
XMfrn   fref  gref  vss   vss  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u  $ mirror of div side

*-----------------------------------------------------------------------
* capture
*-----------------------------------------------------------------------
* far is high when ref won, that is when div came later than the
* threshold. The clock comes from this cell's own refa, late by the
* offset, as the sampler's capture clock is late by its setup.
Xclk    clkd   refa  vdd  vss  sg13g2_dlygate4sd3_1
Xcap    far    farn  clkd  fref  vdd  vdd  vss  sg13g2_dfrbp_1

* matched dummy loads
Xclkm   clkm   diva  vdd  vss  sg13g2_dlygate4sd3_1
Xcapm   near   nearn  clkd  fdiv  vdd  vdd  vss  sg13g2_dfrbp_1

* trim bit inverters
Xti0    trimb0  trim0  vdd  vss  sg13g2_inv_1  $ static level, smallest kit inverter
Xti1    trimb1  trim1  vdd  vss  sg13g2_inv_1  $ static level, smallest kit inverter
Xti2    trimb2  trim2  vdd  vss  sg13g2_inv_1  $ static level, smallest kit inverter
Xti3    trimb3  trim3  vdd  vss  sg13g2_inv_1  $ static level, smallest kit inverter
Xti4    trimb4  trim4  vdd  vss  sg13g2_inv_1  $ static level, smallest kit inverter
Xti5    trimb5  trim5  vdd  vss  sg13g2_inv_1  $ static level, smallest kit inverter
Cw_trimb trimb5 vss  1f  $ est. wire, widest switch gate

.ends farbiter
