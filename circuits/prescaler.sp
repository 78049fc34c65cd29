*=======================================================================
* prescaler.sp  TSPC 4/5 dual-modulus prescaler
*=======================================================================

.subckt prescaler inp inn mc hold out vdd vss

*-----------------------------------------------------------------------
* clock buffer
*-----------------------------------------------------------------------

* The CML levels (0.4 to 1.17 V) would leave TSPC stages half on through
* each edge, so four inverters behind a coupling cap restore full swing.
* Only the first is self-biased, and a later stage that stops short of a
* rail shifts the mean that the next one slices, so the first stage drives
* 3/8 of its own width and every later stage a fan-out of 2 or less. The
* inn half repeats the first two stages so both CML outputs see one load.
XCp     inp    cp     cap_cmim w=10u l=10u               $ 150 fF, three times the first stage's input
XCn     inn    cn     cap_cmim w=10u l=10u               $ twin of XCp
XRp     ck1    cp     vss    rppd w=0.5u l=60u           $ 31 k self-bias, settles cp within about 8 ns of power-up
XRn     ckn    cn     vss    rppd w=0.5u l=60u           $ twin of XRp

XMc1n   ck1    cp     vss    vss  sg13_lv_nmos  w=8u    l=0.13u ng=1   as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u  $ self-biased at its trip, 150 fF cap passes 80 % of the CML swing
XMc1p   ck1    cp     vdd    vdd  sg13_lv_pmos  w=16u   l=0.13u ng=1   as=5.44p  ad=5.44p  ps=32.68u  pd=32.68u
XMc2n   ckn    cn     vss    vss  sg13_lv_nmos  w=8u    l=0.13u ng=1   as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u  $ twin of XMc1n on inn
XMc2p   ckn    cn     vdd    vdd  sg13_lv_pmos  w=16u   l=0.13u ng=1   as=5.44p  ad=5.44p  ps=32.68u  pd=32.68u

XMc3n   ck2    ck1    vss    vss  sg13_lv_nmos  w=3u    l=0.13u ng=1   as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u   $ light load on ck1 for gain at 4 GHz
XMc3p   ck2    ck1    vdd    vdd  sg13_lv_pmos  w=6u    l=0.13u ng=1   as=2.04p  ad=2.04p  ps=12.68u  pd=12.68u
XMc4n   ckd    ckn    vss    vss  sg13_lv_nmos  w=3u    l=0.13u ng=1   as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u   $ twin of XMc3n, output unloaded
XMc4p   ckd    ckn    vdd    vdd  sg13_lv_pmos  w=6u    l=0.13u ng=1   as=2.04p  ad=2.04p  ps=12.68u  pd=12.68u

XMc5n   ck3    ck2    vss    vss  sg13_lv_nmos  w=4u    l=0.13u ng=1   as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u   $ fan-out 1.5
XMc5p   ck3    ck2    vdd    vdd  sg13_lv_pmos  w=8u    l=0.13u ng=1   as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u

XMc6n   clk    ck3    vss    vss  sg13_lv_nmos  w=6u    l=0.13u ng=1   as=2.04p  ad=2.04p  ps=12.68u  pd=12.68u  $ fan-out 2 into 45 fF of clock gates
XMc6p   clk    ck3    vdd    vdd  sg13_lv_pmos  w=12u   l=0.13u ng=1   as=4.08p  ad=4.08p  ps=24.68u  pd=24.68u

*-----------------------------------------------------------------------
* modulus flip-flop, q1b = nand(q2b, gb)
*-----------------------------------------------------------------------

* The loop clk to y2, q2, q2b and x1 sets the top frequency. q2 must rise
* within the clock's high half and x1 settle within its low half, so the
* devices on that loop are wider than the rest.

XM1a    a1     q2b    vdd    vdd  sg13_lv_pmos  w=3u    l=0.13u ng=1   as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u  $ parallel pair, in series with the clock PMOS, on the loop
XM1b    a1     gb     vdd    vdd  sg13_lv_pmos  w=3u    l=0.13u ng=1   as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u  $ as XM1a
XM1c    x1     clk    a1     vdd  sg13_lv_pmos  w=3u    l=0.13u ng=1   as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u  $ 2 in series, next to x1 against charge sharing
XM1d    x1     q2b    n1     vss  sg13_lv_nmos  w=3u    l=0.13u ng=1   as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u  $ 2 in series
XM1e    n1     gb     vss    vss  sg13_lv_nmos  w=3u    l=0.13u ng=1   as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u  $ 2 in series

XM1f    y1     clk    vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u  $ precharge within the low half
XM1g    y1     x1     m1     vss  sg13_lv_nmos  w=2u    l=0.13u ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u  $ evaluate, 2x stage 3 to beat its glitch
XM1h    m1     clk    vss    vss  sg13_lv_nmos  w=2u    l=0.13u ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u  $ as XM1g

XM1i    q1b    y1     vdd    vdd  sg13_lv_pmos  w=3u    l=0.13u ng=1   as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u  $ drives stage 1 of XM2
XM1j    q1b    clk    k1     vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ weak, see XM1g
XM1k    k1     y1     vss    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ weak, see XM1g

*-----------------------------------------------------------------------
* shift flip-flops, q2 = not q1b and q3 = not q2b
*-----------------------------------------------------------------------

XM2a    a2     q1b    vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u  $ 2 in series
XM2b    x2     clk    a2     vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u  $ 2 in series
XM2c    x2     q1b    vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u ng=1   as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u  $ single pull-down

XM2f    y2     clk    vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u  $ precharge within the low half
XM2g    y2     x2     m2     vss  sg13_lv_nmos  w=3u    l=0.13u ng=1   as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u  $ evaluate, 2x stage 3 to beat its glitch
XM2h    m2     clk    vss    vss  sg13_lv_nmos  w=3u    l=0.13u ng=1   as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u  $ as XM2g

* hold forces q2 high, which stops the divider one clock after its output
* edge, in state (q1b q2 q3) = (1 1 1). Released, it gives its next output
* edge after 3 + mc clocks, as from that state in a running cycle.
XM2z    y2     hold   m2     vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u  $ minimum on the loop's y2, has several clocks

XM2i    q2     y2     vdd    vdd  sg13_lv_pmos  w=4u    l=0.13u ng=1   as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u  $ drives the feedback and output inverters
XM2j    q2     clk    k2     vss  sg13_lv_nmos  w=1.5u  l=0.13u ng=1   as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u  $ weak, see XM2g
XM2k    k2     y2     vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u ng=1   as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u  $ weak, see XM2g

XM3a    a3     q2b    vdd    vdd  sg13_lv_pmos  w=1.5u  l=0.13u ng=1   as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u  $ 2 in series
XM3b    x3     clk    a3     vdd  sg13_lv_pmos  w=1.5u  l=0.13u ng=1   as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u  $ 2 in series
XM3c    x3     q2b    vss    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ single pull-down

XM3f    y3     clk    vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u  $ precharge within the low half
XM3g    y3     x3     m3     vss  sg13_lv_nmos  w=2u    l=0.13u ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u  $ evaluate, 2x stage 3 to beat its glitch
XM3h    m3     clk    vss    vss  sg13_lv_nmos  w=2u    l=0.13u ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u  $ as XM3g

XM3i    q3     y3     vdd    vdd  sg13_lv_pmos  w=3u    l=0.13u ng=1   as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u  $ drives the modulus gate
XM3j    q3     clk    k3     vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ weak, see XM3g
XM3k    k3     y3     vss    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ weak, see XM3g

*-----------------------------------------------------------------------
* feedback, modulus gate and output
*-----------------------------------------------------------------------

XM4n    q2b    q2     vss    vss  sg13_lv_nmos  w=2.5u  l=0.13u ng=1   as=0.85p  ad=0.85p  ps=5.68u   pd=5.68u  $ fan-out 3 into both flip-flops
XM4p    q2b    q2     vdd    vdd  sg13_lv_pmos  w=4u    l=0.13u ng=1   as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u

* mc high selects divide by 5
XM5a    gb     q3     g1     vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ 2 in series
XM5b    g1     mc     vss    vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ 2 in series
XM5c    gb     q3     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ fan-out 2
XM5d    gb     mc     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ fan-out 2

XM6n    outb   q2     vss    vss  sg13_lv_nmos  w=0.75u l=0.13u ng=1   as=0.255p ad=0.255p ps=2.18u   pd=2.18u  $ small, keeps q2 light
XM6p    outb   q2     vdd    vdd  sg13_lv_pmos  w=1.5u  l=0.13u ng=1   as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u
XM7n    out    outb   vss    vss  sg13_lv_nmos  w=2u    l=0.13u ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u  $ fan-out 4 into the counters' clock
XM7p    out    outb   vdd    vdd  sg13_lv_pmos  w=4u    l=0.13u ng=1   as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u

*-----------------------------------------------------------------------
* wire estimates
*-----------------------------------------------------------------------

Cw_clk  clk    vss    6f
Cw_q2b  q2b    vss    2f
Cw_out  out    vss    3f
Cw_hold hold   vss    2f

.ends prescaler
