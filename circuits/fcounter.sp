*=======================================================================
* fcounter.sp  10-bit frequency counter on the prescaler output
*=======================================================================

.subckt fcounter in window count0 count1 count2 count3 count4 count5
+ count6 count7 count8 count9 vdd vss

*-----------------------------------------------------------------------
* clock buffers
*-----------------------------------------------------------------------

* in passes only while the window or its retimed copies are high, so the
* counter draws no clock power in lock. The kit clock gate latches its
* enable while in is high, because the window rises at any phase of in and
* a plain gate can then clock Xfw1 at once and add one count.
XMe1a   ewa      window   vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ nor2
XMe1b   ewa      w1       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ nor2
XMe1c   e1s      window   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ nor2, 2 in series
XMe1d   ewa      w1       e1s      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ nor2, 2 in series
XMe2a   ewb      w2       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ nor2
XMe2b   ewb      en       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ nor2
XMe2c   e2s      w2       vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ nor2, 2 in series
XMe2d   ewb      en       e2s      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ nor2, 2 in series
XMe3a   enable   ewa      e3s      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ nand2, 2 in series
XMe3b   e3s      ewb      vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ nand2, 2 in series
XMe3c   enable   ewa      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ nand2
XMe3d   enable   ewb      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ nand2

Xgate   ck       in       enable   vdd      vss      sg13g2_lgcp_1
XMi2n   ckb      ck       vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ Xfen clock and the count gate
XMi2p   ckb      ck       vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ twice the NMOS, equal edges

*-----------------------------------------------------------------------
* window retiming
*-----------------------------------------------------------------------

* Two flip-flops on the rising edge of ck take the window from clk_ref,
* and a third on the falling edge opens the count gate, so its enable only
* moves while in is low. Static kit flip-flops are used here because a
* TSPC output held high glitches on every clock edge, and a glitch on
* clear would empty the count.
Xfw1    w1     w1n    ck     window vdd    vdd    vss    sg13g2_dfrbp_1
Xfw2    w2     w2n    ck     w1     vdd    vdd    vss    sg13g2_dfrbp_1
Xfen    en     enn    ckb    w2     vdd    vdd    vss    sg13g2_dfrbp_1

* clear for the one in cycle between w1 and w2, ahead of the first count
XMc1a   clrx     w1n      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ nor2
XMc1b   clrx     w2       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ nor2
XMc1c   c1s      w1n      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ nor2, 2 in series
XMc1d   clrx     w2       c1s      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ nor2, 2 in series
XMc2n   clearb   clrx     vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 25 um of clear gates
XMc2p   clearb   clrx     vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ twice the NMOS, equal edges
XMc3n   clear    clearb   vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 20 um of clear gates
XMc3p   clear    clearb   vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ twice the NMOS, equal edges

* gated clock g = ck and en, as nor(ckb, enn)
XMg1    g        ckb      vss      vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u       $ fan-out 1 into 7 um of stage 0 clock
XMg2    g        enn      vss      vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u       $ as XMg1
XMg3    gs       enn      vdd      vdd  sg13_lv_pmos  w=6u     l=0.13u  ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u     $ 2 in series, equal edges
XMg4    g        ckb      gs       vdd  sg13_lv_pmos  w=6u     l=0.13u  ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u     $ 2 in series, ckb next to g

*-----------------------------------------------------------------------
* ripple counter, TSPC toggle stages
*-----------------------------------------------------------------------

* Each stage is an inverting TSPC flip-flop with its own output as data,
* clocked by the inverted output of the stage before, so the count rises.
* Clear forces q and x low and y high with the y pull-down opened, which
* is the state that the next clock edge toggles to one. The stages are
* dynamic: after the window closes the count holds for the logic's read
* a few reference cycles later, not indefinitely.

* stage 0, on the gated clock
XM0a    a0       q0       vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 2 in series
XM0b    x0       g        a0       vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 2 in series, clock next to x
XM0c    x0       q0       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ single pull-down
XM0d    x0       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ clear, beats the two PMOS in series

XM0f    y0       g        vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ precharge
XM0g    y0       x0       m0       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u       $ evaluate, 3 in series
XM0h    m0       g        n0       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u       $ 3 in series
XM0i    n0       clearb   vss      vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u       $ opens the pull-down in clear
XM0j    y0       clearb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ holds y high in clear

XM0k    q0       y0       vdd      vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u       $ fan-out 2
XM0l    q0       g        k0       vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ weak, limits the output glitch
XM0m    k0       y0       vss      vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ as XM0l
XM0n    q0       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ clear

XM0o    qb0      q0       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ static copy, clock of the next stage
XM0p    qb0      q0       vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ twice the NMOS, equal edges
XM0q    count0   qb0      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ into a logic input
XM0r    count0   qb0      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ twice the NMOS, equal edges

* stage 1
XM1a    a1       q1       vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XM0a
XM1b    x1       qb0      a1       vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XM0b
XM1c    x1       q1       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0c
XM1d    x1       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0d

XM1f    y1       qb0      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0f
XM1g    y1       x1       m1       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0g
XM1h    m1       qb0      n1       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0h
XM1i    n1       clearb   vss      vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0i
XM1j    y1       clearb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0j

XM1k    q1       y1       vdd      vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0k
XM1l    q1       qb0      k1       vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ as XM0l
XM1m    k1       y1       vss      vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ as XM0m
XM1n    q1       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0n

XM1o    qb1      q1       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0o
XM1p    qb1      q1       vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0p
XM1q    count1   qb1      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0q
XM1r    count1   qb1      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0r

* stage 2
XM2a    a2       q2       vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XM0a
XM2b    x2       qb1      a2       vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XM0b
XM2c    x2       q2       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0c
XM2d    x2       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0d

XM2f    y2       qb1      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0f
XM2g    y2       x2       m2       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0g
XM2h    m2       qb1      n2       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0h
XM2i    n2       clearb   vss      vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0i
XM2j    y2       clearb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0j

XM2k    q2       y2       vdd      vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0k
XM2l    q2       qb1      k2       vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ as XM0l
XM2m    k2       y2       vss      vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ as XM0m
XM2n    q2       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0n

XM2o    qb2      q2       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0o
XM2p    qb2      q2       vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0p
XM2q    count2   qb2      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0q
XM2r    count2   qb2      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0r

* stage 3
XM3a    a3       q3       vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XM0a
XM3b    x3       qb2      a3       vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XM0b
XM3c    x3       q3       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0c
XM3d    x3       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0d

XM3f    y3       qb2      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0f
XM3g    y3       x3       m3       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0g
XM3h    m3       qb2      n3       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0h
XM3i    n3       clearb   vss      vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0i
XM3j    y3       clearb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0j

XM3k    q3       y3       vdd      vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0k
XM3l    q3       qb2      k3       vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ as XM0l
XM3m    k3       y3       vss      vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ as XM0m
XM3n    q3       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0n

XM3o    qb3      q3       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0o
XM3p    qb3      q3       vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0p
XM3q    count3   qb3      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0q
XM3r    count3   qb3      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0r

* stage 4
XM4a    a4       q4       vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XM0a
XM4b    x4       qb3      a4       vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XM0b
XM4c    x4       q4       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0c
XM4d    x4       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0d

XM4f    y4       qb3      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0f
XM4g    y4       x4       m4       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0g
XM4h    m4       qb3      n4       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0h
XM4i    n4       clearb   vss      vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0i
XM4j    y4       clearb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0j

XM4k    q4       y4       vdd      vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0k
XM4l    q4       qb3      k4       vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ as XM0l
XM4m    k4       y4       vss      vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ as XM0m
XM4n    q4       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0n

XM4o    qb4      q4       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0o
XM4p    qb4      q4       vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0p
XM4q    count4   qb4      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0q
XM4r    count4   qb4      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0r

* stage 5
XM5a    a5       q5       vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XM0a
XM5b    x5       qb4      a5       vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XM0b
XM5c    x5       q5       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0c
XM5d    x5       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0d

XM5f    y5       qb4      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0f
XM5g    y5       x5       m5       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0g
XM5h    m5       qb4      n5       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0h
XM5i    n5       clearb   vss      vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0i
XM5j    y5       clearb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0j

XM5k    q5       y5       vdd      vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0k
XM5l    q5       qb4      k5       vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ as XM0l
XM5m    k5       y5       vss      vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ as XM0m
XM5n    q5       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0n

XM5o    qb5      q5       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0o
XM5p    qb5      q5       vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0p
XM5q    count5   qb5      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0q
XM5r    count5   qb5      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0r

* stage 6
XM6a    a6       q6       vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XM0a
XM6b    x6       qb5      a6       vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XM0b
XM6c    x6       q6       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0c
XM6d    x6       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0d

XM6f    y6       qb5      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0f
XM6g    y6       x6       m6       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0g
XM6h    m6       qb5      n6       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0h
XM6i    n6       clearb   vss      vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0i
XM6j    y6       clearb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0j

XM6k    q6       y6       vdd      vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0k
XM6l    q6       qb5      k6       vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ as XM0l
XM6m    k6       y6       vss      vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ as XM0m
XM6n    q6       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0n

XM6o    qb6      q6       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0o
XM6p    qb6      q6       vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0p
XM6q    count6   qb6      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0q
XM6r    count6   qb6      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0r

* stage 7
XM7a    a7       q7       vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XM0a
XM7b    x7       qb6      a7       vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XM0b
XM7c    x7       q7       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0c
XM7d    x7       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0d

XM7f    y7       qb6      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0f
XM7g    y7       x7       m7       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0g
XM7h    m7       qb6      n7       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0h
XM7i    n7       clearb   vss      vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0i
XM7j    y7       clearb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0j

XM7k    q7       y7       vdd      vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0k
XM7l    q7       qb6      k7       vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ as XM0l
XM7m    k7       y7       vss      vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ as XM0m
XM7n    q7       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0n

XM7o    qb7      q7       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0o
XM7p    qb7      q7       vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0p
XM7q    count7   qb7      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0q
XM7r    count7   qb7      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0r

* stage 8
XM8a    a8       q8       vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XM0a
XM8b    x8       qb7      a8       vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XM0b
XM8c    x8       q8       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0c
XM8d    x8       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0d

XM8f    y8       qb7      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0f
XM8g    y8       x8       m8       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0g
XM8h    m8       qb7      n8       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0h
XM8i    n8       clearb   vss      vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0i
XM8j    y8       clearb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0j

XM8k    q8       y8       vdd      vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0k
XM8l    q8       qb7      k8       vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ as XM0l
XM8m    k8       y8       vss      vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ as XM0m
XM8n    q8       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0n

XM8o    qb8      q8       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0o
XM8p    qb8      q8       vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0p
XM8q    count8   qb8      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0q
XM8r    count8   qb8      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0r

* stage 9
XM9a    a9       q9       vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XM0a
XM9b    x9       qb8      a9       vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XM0b
XM9c    x9       q9       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0c
XM9d    x9       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0d

XM9f    y9       qb8      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0f
XM9g    y9       x9       m9       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0g
XM9h    m9       qb8      n9       vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0h
XM9i    n9       clearb   vss      vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0i
XM9j    y9       clearb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0j

XM9k    q9       y9       vdd      vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ as XM0k
XM9l    q9       qb8      k9       vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ as XM0l
XM9m    k9       y9       vss      vss  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ as XM0m
XM9n    q9       clear    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0n

XM9o    qb9      q9       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0o
XM9p    qb9      q9       vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0p
XM9q    count9   qb9      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as XM0q
XM9r    count9   qb9      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as XM0r

*-----------------------------------------------------------------------
* wire estimates
*-----------------------------------------------------------------------

Cw_in    in     vss    2f
Cw_ck    ck     vss    2f
Cw_g     g      vss    3f
Cw_clear clear  vss    10f
Cw_clrb  clearb vss    10f
Cw_q0    qb0    vss    1f
Cw_q1    qb1    vss    1f
Cw_q2    qb2    vss    1f
Cw_q3    qb3    vss    1f
Cw_q4    qb4    vss    1f
Cw_q5    qb5    vss    1f
Cw_q6    qb6    vss    1f
Cw_q7    qb7    vss    1f
Cw_q8    qb8    vss    1f
Cw_q9    qb9    vss    1f

.ends fcounter
