*=======================================================================
* counters.sp  program and swallow counters
*=======================================================================

.subckt counters in s0 s1 mc div run vdd vss

*-----------------------------------------------------------------------
* program counter, four-stage Johnson ring of seven states
*-----------------------------------------------------------------------

* The clocked PMOS of every first stage sits next to x, so the stack's inner
* nodes cannot share charge onto x while the clock is high.

* c1 = nor(c3, c4) skips the all-ones state, so the ring of four counts
* seven and leaves any other state within four clocks.
XM1a    b1     c3     vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u  $ 3 in series
XM1b    a1     c4     b1     vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u  $ 3 in series
XM1c    x1     in     a1     vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u  $ 3 in series, clock next to x1
XM1d    x1     c3     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u  $ single pull-down
XM1e    x1     c4     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u  $ single pull-down

XM1f    y1     in     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ precharge
XM1g    y1     x1     m1     vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ evaluate, stronger than stage 3
XM1h    m1     in     vss    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ as XM1g
XM1i    c1     y1     vdd    vdd  sg13_lv_pmos  w=1.5u  l=0.13u ng=1   as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u  $ fan-out 2
XM1j    c1     in     k1     vss  sg13_lv_nmos  w=0.75u l=0.13u ng=1   as=0.255p ad=0.255p ps=2.18u   pd=2.18u  $ weak, limits the output glitch
XM1k    k1     y1     vss    vss  sg13_lv_nmos  w=0.75u l=0.13u ng=1   as=0.255p ad=0.255p ps=2.18u   pd=2.18u  $ as XM1j

* run low loads c2 = 0, so the ring settles in state 1000 within three
* clocks and waits there, as just after a div rising edge
XM2a    a2     c1     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ 2 in series
XM2r    a2     run    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ parallel to XM2a
XM2b    x2     in     a2     vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ 2 in series
XM2c    x2     c1     n2     vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ 2 in series, twice the former single
XM2s    n2     run    vss    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ 2 in series

XM2f    y2     in     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ precharge
XM2g    y2     x2     m2     vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ evaluate, stronger than stage 3
XM2h    m2     in     vss    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ as XM2g
XM2i    c2b    y2     vdd    vdd  sg13_lv_pmos  w=1.5u  l=0.13u ng=1   as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u  $ fan-out 2
XM2j    c2b    in     k2     vss  sg13_lv_nmos  w=0.75u l=0.13u ng=1   as=0.255p ad=0.255p ps=2.18u   pd=2.18u  $ weak, limits the output glitch
XM2k    k2     y2     vss    vss  sg13_lv_nmos  w=0.75u l=0.13u ng=1   as=0.255p ad=0.255p ps=2.18u   pd=2.18u  $ as XM2j

XM3a    a3     c2b    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ 2 in series
XM3b    x3     in     a3     vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ 2 in series
XM3c    x3     c2b    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u  $ single pull-down

XM3f    y3     in     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ precharge
XM3g    y3     x3     m3     vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ evaluate, stronger than stage 3
XM3h    m3     in     vss    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ as XM3g
XM3i    c3     y3     vdd    vdd  sg13_lv_pmos  w=1.5u  l=0.13u ng=1   as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u  $ fan-out 2
XM3j    c3     in     k3     vss  sg13_lv_nmos  w=0.75u l=0.13u ng=1   as=0.255p ad=0.255p ps=2.18u   pd=2.18u  $ weak, limits the output glitch
XM3k    k3     y3     vss    vss  sg13_lv_nmos  w=0.75u l=0.13u ng=1   as=0.255p ad=0.255p ps=2.18u   pd=2.18u  $ as XM3j

XM4a    a4     c3     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ 2 in series
XM4b    x4     in     a4     vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ 2 in series
XM4c    x4     c3     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u  $ single pull-down

XM4f    y4     in     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ precharge
XM4g    y4     x4     m4     vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ evaluate, stronger than stage 3
XM4h    m4     in     vss    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ as XM4g
XM4i    c4b    y4     vdd    vdd  sg13_lv_pmos  w=1.5u  l=0.13u ng=1   as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u  $ fan-out 2
XM4j    c4b    in     k4     vss  sg13_lv_nmos  w=0.75u l=0.13u ng=1   as=0.255p ad=0.255p ps=2.18u   pd=2.18u  $ weak, limits the output glitch
XM4k    k4     y4     vss    vss  sg13_lv_nmos  w=0.75u l=0.13u ng=1   as=0.255p ad=0.255p ps=2.18u   pd=2.18u  $ as XM4j

XM5n    c4     c4b    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u  $ minimum, one load
XM5p    c4     c4b    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

*-----------------------------------------------------------------------
* swallow decode, mc high for the first S of seven
*-----------------------------------------------------------------------

* S = 2 x s1 + s0. State 1000 (c1 high, c2 low) opens each cycle and state
* 1100 (c2 high, c3 low) follows it. S = 3 counts as 2. The decode reads
* static copies only, because s0 and s1 change at any phase of the clock and
* would couple through the gate stacks onto floating flip-flop outputs.

XM6n    c2     c2b    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u  $ static copy of c2
XM6p    c2     c2b    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

XM8a    sxb    s0     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u  $ nor2, static inputs
XM8b    sxb    s1     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u  $ nor2
XM8c    s8     s0     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nor2, 2 in series
XM8d    sxb    s1     s8     vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nor2, 2 in series
XM9n    sx     sxb    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u  $ S at least 1
XM9p    sx     sxb    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

XM10a   st1    divb   vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u  $ nor2, state 1000
XM10b   st1    c2     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u  $ nor2
XM10c   s10    divb   vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nor2, 2 in series
XM10d   st1    c2     s10    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nor2, 2 in series

XM11a   st0    div    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u  $ nor2, state 0000
XM11b   st0    c4     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u  $ nor2
XM11c   s11    div    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nor2, 2 in series
XM11d   st0    c4     s11    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nor2, 2 in series

XM12a   an     sx     s12    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nand2, S at least 1 before state 1000
XM12b   s12    st0    vss    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nand2
XM12c   an     sx     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nand2
XM12d   an     st0    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nand2

XM13a   bn     s1     s13    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nand2, S = 2 before state 1100
XM13b   s13    st1    vss    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nand2
XM13c   bn     s1     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nand2
XM13d   bn     st1    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nand2

*-----------------------------------------------------------------------
* modulus register, mcr = nand(an, bn) one clock later
*-----------------------------------------------------------------------

* The decode looks one state ahead and is registered, so mc follows the
* counter clock by one flip-flop delay and reaches the prescaler well
* before it samples mc, three input cycles after its output edge.

XM16a   a16    an     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ parallel pair, in series with the clock PMOS
XM16b   a16    bn     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ as XM16a
XM16c   x16    in     a16    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ clock next to x16
XM16d   x16    an     n16    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ 2 in series
XM16e   n16    bn     vss    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ 2 in series

XM16f   y16    in     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ precharge
XM16g   y16    x16    m16    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ evaluate, stronger than stage 3
XM16h   m16    in     vss    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ as XM16g
XM16i   mcr    y16    vdd    vdd  sg13_lv_pmos  w=1.5u  l=0.13u ng=1   as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u  $ fan-out 2
XM16j   mcr    in     k16    vss  sg13_lv_nmos  w=0.75u l=0.13u ng=1   as=0.255p ad=0.255p ps=2.18u   pd=2.18u  $ weak, limits the output glitch
XM16k   k16    y16    vss    vss  sg13_lv_nmos  w=0.75u l=0.13u ng=1   as=0.255p ad=0.255p ps=2.18u   pd=2.18u  $ as XM16j

*-----------------------------------------------------------------------
* modulus output, mc = mcr or (S at least 1 in state 1000)
*-----------------------------------------------------------------------

* The held ring sits in state 1000 with the prescaler stopped, so the
* register never takes the first swallow of the released cycle. The
* static term reads it from the live s0 and s1 instead, and in a running
* cycle it only repeats what the register holds.
XM17a   fn     sx     s17    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nand2, S at least 1 in state 1000
XM17b   s17    st1    vss    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nand2
XM17c   fn     sx     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nand2
XM17d   fn     st1    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nand2

XM18n   mcrb   mcr    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u  $ minimum, one load on the dynamic mcr
XM18p   mcrb   mcr    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

XM19a   mc     mcrb   s19    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nand2, 2 in series
XM19b   s19    fn     vss    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ nand2, 2 in series
XM19c   mc     mcrb   vdd    vdd  sg13_lv_pmos  w=1.5u  l=0.13u ng=1   as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u  $ as XM16i, into the prescaler's gate and wire
XM19d   mc     fn     vdd    vdd  sg13_lv_pmos  w=1.5u  l=0.13u ng=1   as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u  $ as XM19c

*-----------------------------------------------------------------------
* div driver
*-----------------------------------------------------------------------

* div is c1, high for three of the seven prescaler cycles
XM14n   divb   c1     vss    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ light load on the dynamic c1
XM14p   divb   c1     vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XM15n   div    divb   vss    vss  sg13_lv_nmos  w=2.5u  l=0.13u ng=1   as=0.85p  ad=0.85p  ps=5.68u   pd=5.68u  $ fan-out 3 into 15 fF
XM15p   div    divb   vdd    vdd  sg13_lv_pmos  w=5u    l=0.13u ng=1   as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u

*-----------------------------------------------------------------------
* wire estimates
*-----------------------------------------------------------------------

Cw_in   in     vss    4f
Cw_mc   mc     vss    2f
Cw_mcr  mcr    vss    1f
Cw_run  run    vss    2f
Cw_div  div    vss    5f

.ends counters
