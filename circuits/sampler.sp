*=======================================================================
* sampler.sp  arbiter sampler for the phase-error sign
*=======================================================================

.subckt sampler ref div early vdd vss

*-----------------------------------------------------------------------
* matched input buffers
*-----------------------------------------------------------------------
XMri1n  refn  ref   vss  vss  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  as=0.252p  ad=0.252p  ps=2.16u  pd=2.16u  $ inv_1 input load
XMri1p  refn  ref   vdd  vdd  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  as=0.381p  ad=0.381p  ps=2.92u  pd=2.92u  $ inv_1 input load
XMri2n  refa  refn  vss  vss  sg13_lv_nmos  w=1.48u  l=0.13u  ng=2  as=0.503p  ad=0.281p  ps=4.32u  pd=2.24u  $ drives arbiter and delay cell
XMri2p  refa  refn  vdd  vdd  sg13_lv_pmos  w=2.24u  l=0.13u  ng=2  as=0.762p  ad=0.426p  ps=5.84u  pd=3.00u  $ drives arbiter and delay cell

XMdi1n  divn  div   vss  vss  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  as=0.252p  ad=0.252p  ps=2.16u  pd=2.16u  $ matches ref side
XMdi1p  divn  div   vdd  vdd  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  as=0.381p  ad=0.381p  ps=2.92u  pd=2.92u  $ matches ref side
XMdi2n  diva  divn  vss  vss  sg13_lv_nmos  w=1.48u  l=0.13u  ng=2  as=0.503p  ad=0.281p  ps=4.32u  pd=2.24u  $ matches ref side
XMdi2p  diva  divn  vdd  vdd  sg13_lv_pmos  w=2.24u  l=0.13u  ng=2  as=0.762p  ad=0.426p  ps=5.84u  pd=3.00u  $ matches ref side

*-----------------------------------------------------------------------
* NAND arbiter
*-----------------------------------------------------------------------
* The first input to rise pulls its own side low (gref low: ref first).
XMarp1  gref  refa  vdd    vdd  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  as=0.381p  ad=0.381p  ps=2.92u  pd=2.92u  $ nand2_1 pull-up
XMarp2  gref  gdiv  vdd    vdd  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  as=0.381p  ad=0.381p  ps=2.92u  pd=2.92u  $ nand2_1 pull-up
XMarn1  gref  refa  sref   vss  sg13_lv_nmos  w=1.48u  l=0.13u  ng=1  as=0.503p  ad=0.503p  ps=3.64u  pd=3.64u  $ 2x for the stack, W.L for matching
XMarn2  sref  gdiv  vss    vss  sg13_lv_nmos  w=1.48u  l=0.13u  ng=1  as=0.503p  ad=0.503p  ps=3.64u  pd=3.64u  $ 2x for the stack

XMadp1  gdiv  diva  vdd    vdd  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  as=0.381p  ad=0.381p  ps=2.92u  pd=2.92u  $ mirror of ref side
XMadp2  gdiv  gref  vdd    vdd  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  as=0.381p  ad=0.381p  ps=2.92u  pd=2.92u  $ mirror of ref side
XMadn1  gdiv  diva  sdiv   vss  sg13_lv_nmos  w=1.48u  l=0.13u  ng=1  as=0.503p  ad=0.503p  ps=3.64u  pd=3.64u  $ mirror of ref side
XMadn2  sdiv  gref  vss    vss  sg13_lv_nmos  w=1.48u  l=0.13u  ng=1  as=0.503p  ad=0.503p  ps=3.64u  pd=3.64u  $ mirror of ref side

*-----------------------------------------------------------------------
* metastability filter
*-----------------------------------------------------------------------
* fdiv rises only once gref exceeds gdiv by a PMOS threshold, so a
* latch still balanced near vdd/2 reads as no decision.
XMfdp   fdiv  gdiv  gref  vdd  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u  $ wins over the pull-down once decided
XMfdn   fdiv  gdiv  vss   vss  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u  $ half strength, holds low while undecided
XMfrp   fref  gref  gdiv  vdd  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u  $ mirror of div side
XMfrn   fref  gref  vss   vss  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u  $ mirror of div side

*-----------------------------------------------------------------------
* capture
*-----------------------------------------------------------------------
* The capture clock trails ref by 360 ps (tt) to cover the flip-flop
* setup of 112 to 188 ps plus arbiter resolution. div must therefore
* stay high for at least 0.4 ns (slow), or a div-first decision is lost.
Xclk    clkd   refa  vdd  vss  sg13g2_dlygate4sd3_1
Xcap    early  earlyn  clkd  fdiv  vdd  vdd  vss  sg13g2_dfrbp_1

* matched dummy loads
Xclkm   clkm   diva  vdd  vss  sg13g2_dlygate4sd3_1
Xcapm   late   laten   clkd  fref  vdd  vdd  vss  sg13g2_dfrbp_1

.ends sampler
