*=======================================================================
* vcobias.sp  gate bias of the oscillator core
*=======================================================================

.subckt vcobias vbias vdd vss

*-----------------------------------------------------------------------
* divider
*-----------------------------------------------------------------------

* 15 equal units of about 9.4k draw 8 uA, tap at 6/15 of vdd (0.48 V)
XRt1    vdd   nt1   vss   rppd w=0.5u l=18u
XRt2    nt1   nt2   vss   rppd w=0.5u l=18u
XRt3    nt2   nt3   vss   rppd w=0.5u l=18u
XRt4    nt3   nt4   vss   rppd w=0.5u l=18u
XRt5    nt4   nt5   vss   rppd w=0.5u l=18u
XRt6    nt5   nt6   vss   rppd w=0.5u l=18u
XRt7    nt6   nt7   vss   rppd w=0.5u l=18u
XRt8    nt7   nt8   vss   rppd w=0.5u l=18u
XRt9    nt8   vbias vss   rppd w=0.5u l=18u
XRb1    vbias nb1   vss   rppd w=0.5u l=18u
XRb2    nb1   nb2   vss   rppd w=0.5u l=18u
XRb3    nb2   nb3   vss   rppd w=0.5u l=18u
XRb4    nb3   nb4   vss   rppd w=0.5u l=18u
XRb5    nb4   nb5   vss   rppd w=0.5u l=18u
XRb6    nb5   vss   vss   rppd w=0.5u l=18u

*-----------------------------------------------------------------------
* decoupling
*-----------------------------------------------------------------------

* 2 pF against the 34k source, supply ripple pole near 2.3 MHz
XCd     vbias vss   cap_cmim w=36.5u l=36.5u

Cw_vbias vbias vss  5f

.ends vcobias
