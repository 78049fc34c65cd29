*=======================================================================
* pfd.sp  tristate phase-frequency detector
*=======================================================================

.subckt pfd ref div up upb dn dnb enable run hold vdd vss

*-----------------------------------------------------------------------
* detector flip-flops
*-----------------------------------------------------------------------
* Each clock is held high by its own output until that output has
* fallen. A clock falling while the reset is under way delays Q by up
* to 30 ps (slow), so a short div pulse would otherwise widen dn.
Xholdup  ckup  ref  up  vdd  vss  sg13g2_or2_1
Xholddn  ckdn  div  dn  vdd  vss  sg13g2_or2_1

Xffup  qup  qupn  ckup  vdd  rstb  vdd  vss  sg13g2_dfrbp_1
Xffdn  qdn  qdnn  ckdn  vdd  rstb  vdd  vss  sg13g2_dfrbp_1

*-----------------------------------------------------------------------
* reset
*-----------------------------------------------------------------------
* Each input drives the top of one NAND stack and the bottom of the
* other, so qup and qdn see the same load whichever edge comes first.
XMrsp1  rst   qup  rsp   vdd  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  as=0.381p  ad=0.381p  ps=2.92u  pd=2.92u  $ nand2_1 pull-up
XMrsp2  rst   qdn  rsp   vdd  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  as=0.381p  ad=0.381p  ps=2.92u  pd=2.92u  $ nand2_1 pull-up
XMrsa1  rst   qup  rsa   vss  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u  $ two stacks share nand2_1 drive
XMrsa2  rsa   qdn  vss   vss  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u  $ two stacks share nand2_1 drive
XMrsb1  rst   qdn  rsb   vss  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u  $ mirror stack
XMrsb2  rsb   qup  vss   vss  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u  $ mirror stack

* run low holds rst low, so both flip-flops stay reset and the pump
* stays off through the presets and band search
XMenp   enb   run  vdd   vdd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  as=0.286p  ad=0.286p  ps=2.36u  pd=2.36u  $ 2x nmos, static input
XMenn   enb   run  vss   vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.143p  ad=0.143p  ps=1.52u  pd=1.52u  $ light, static input
XMrse   rsp   enb  vdd   vdd  sg13_lv_pmos  w=4.48u  l=0.13u  ng=2  as=1.523p  ad=0.762p  ps=10.32u pd=5.16u  $ 4x the pull-ups it feeds, in series
XMrsz   rst   enb  vss   vss  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u  $ holds rst low, off in lock
Cw_enb   enb   vss  1f  $ est. wire
Cw_rsp   rsp   vss  1f  $ est. wire

* 188 ps kit delay at tt keeps both pump switches fully on when aligned
Xdly   rstb  rst  vdd  vss  sg13g2_dlygate4sd2_1
Cw_rstb  rstb  vss  2f  $ est. wire

*-----------------------------------------------------------------------
* up driver
*-----------------------------------------------------------------------
* predriver
XMupa_n  xup  qup  vss  vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u  $ drives TG and 10 fF
XMupa_p  xup  qup  vdd  vdd  sg13_lv_pmos  w=1.50u  l=0.13u  ng=1  as=0.510p  ad=0.510p  ps=3.68u  pd=3.68u  $ 1.5x for equal edges

* true output
XMupt_n  up   xup  vss  vss  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  as=0.252p  ad=0.252p  ps=2.16u  pd=2.16u  $ inv_1 strength into 10 fF
XMupt_p  up   xup  vdd  vdd  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  as=0.381p  ad=0.381p  ps=2.92u  pd=2.92u  $ inv_1 strength

* complement output
* An always-on transmission gate stands in for an inverter so that upb
* arrives with up, since the flip-flop gives no complement of equal delay.
XMupc_n  xup  vdd  upb  vss  sg13_lv_nmos  w=0.33u  l=0.13u  ng=1  as=0.112p  ad=0.112p  ps=1.34u  pd=1.34u  $ swept for equal crossings at tt
XMupc_p  xup  vss  upb  vdd  sg13_lv_pmos  w=1.08u  l=0.13u  ng=1  as=0.367p  ad=0.367p  ps=2.84u  pd=2.84u  $ swept for equal crossings at tt

* crossing aligner
XMupk1n  upb  up   vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ weak, pulls crossings together
XMupk1p  upb  up   vdd  vdd  sg13_lv_pmos  w=0.45u  l=0.13u  ng=1  as=0.153p  ad=0.153p  ps=1.58u  pd=1.58u  $ weak
XMupk2n  up   upb  vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ weak
XMupk2p  up   upb  vdd  vdd  sg13_lv_pmos  w=0.45u  l=0.13u  ng=1  as=0.153p  ad=0.153p  ps=1.58u  pd=1.58u  $ weak

*-----------------------------------------------------------------------
* dn driver
*-----------------------------------------------------------------------
* predriver
XMdna_n  xdn  qdn  vss  vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u  $ as up
XMdna_p  xdn  qdn  vdd  vdd  sg13_lv_pmos  w=1.50u  l=0.13u  ng=1  as=0.510p  ad=0.510p  ps=3.68u  pd=3.68u  $ as up

* true output
XMdnt_n  dn   xdn  vss  vss  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  as=0.252p  ad=0.252p  ps=2.16u  pd=2.16u  $ as up
XMdnt_p  dn   xdn  vdd  vdd  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  as=0.381p  ad=0.381p  ps=2.92u  pd=2.92u  $ as up

* complement output
XMdnc_n  xdn  vdd  dnb  vss  sg13_lv_nmos  w=0.33u  l=0.13u  ng=1  as=0.112p  ad=0.112p  ps=1.34u  pd=1.34u  $ as up
XMdnc_p  xdn  vss  dnb  vdd  sg13_lv_pmos  w=1.08u  l=0.13u  ng=1  as=0.367p  ad=0.367p  ps=2.84u  pd=2.84u  $ as up

* crossing aligner
XMdnk1n  dnb  dn   vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ as up
XMdnk1p  dnb  dn   vdd  vdd  sg13_lv_pmos  w=0.45u  l=0.13u  ng=1  as=0.153p  ad=0.153p  ps=1.58u  pd=1.58u  $ as up
XMdnk2n  dn   dnb  vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ as up
XMdnk2p  dn   dnb  vdd  vdd  sg13_lv_pmos  w=0.45u  l=0.13u  ng=1  as=0.153p  ad=0.153p  ps=1.58u  pd=1.58u  $ as up

*-----------------------------------------------------------------------
* release
*-----------------------------------------------------------------------
* enable is sampled twice on ref rising, so run rises just after the
* second ref edge and clears at once with enable. Between the two, hold
* stops the prescaler for the low half of ref, and ref rising lets it go
* again without waiting for the flip-flop.

* ref buffer for the flip-flop clocks
XMrfn   refn  ref   vss   vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.143p  ad=0.143p  ps=1.52u  pd=1.52u  $ one small gate on the DTC output
XMrfp   refn  ref   vdd   vdd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  as=0.286p  ad=0.286p  ps=2.36u  pd=2.36u  $ 2x nmos
XMrcn   refc  refn  vss   vss  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  as=0.252p  ad=0.252p  ps=2.16u  pd=2.16u  $ two flip-flop clocks, 5 fF
XMrcp   refc  refn  vdd   vdd  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  as=0.381p  ad=0.381p  ps=2.92u  pd=2.92u  $ inv_1 strength
Cw_refn  refn  vss  1f  $ est. wire
Cw_refc  refc  vss  1f  $ est. wire

* the first flip-flop also takes up a metastable sample for a whole period
Xrel1  first  firstn  refc  enable  enable  vdd  vss  sg13g2_dfrbp_1
Xrel2  runq   runn    refc  first   enable  vdd  vss  sg13g2_dfrbp_1

* run driver
XMrun   run   runn  vss   vss  sg13_lv_nmos  w=1.00u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u  $ 20 fF of wire to the counters
XMrup   run   runn  vdd   vdd  sg13_lv_pmos  w=2.00u  l=0.13u  ng=1  as=0.680p  ad=0.680p  ps=4.68u  pd=4.68u  $ 2x nmos
Cw_runn  runn  vss  1f  $ est. wire

* hold = first and not run and not ref, one gate from ref, because every
* stage on the release edge adds its spread over the corners to the error
XMfon   holdoff first f1   vss  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u  $ nand2, static inputs
XMfon2  f1    runn  vss   vss  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u  $ nand2
XMfop   holdoff first vdd vdd  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u  $ nand2
XMfop2  holdoff runn  vdd vdd  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u  $ nand2

XMhn1   hold  ref   vss   vss  sg13_lv_nmos  w=1.50u  l=0.13u  ng=1  as=0.510p  ad=0.510p  ps=3.68u  pd=3.68u  $ the release edge, 22 fF of wire and gate in 20 ps
XMhn2   hold  holdoff vss vss  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u  $ run rising, no hurry
XMhp1   h1    holdoff vdd vdd  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u  $ 2 in series, rising hold has half a period
XMhp2   hold  ref   h1    vdd  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u  $ 2 in series, light on ref
Cw_holdoff holdoff vss  1f  $ est. wire

.ends pfd
