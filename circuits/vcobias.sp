*=======================================================================
* vcobias.sp  gate bias of the oscillator core
*=======================================================================

.subckt vcobias vbias vcore vdd vss

*-----------------------------------------------------------------------
* offset above the core rail
*-----------------------------------------------------------------------

* The pair needs its gates about 60 mV above the core rail to start at
* ss and -40 C, which no divider of vcore alone reaches. The bias sits
* 1/11 of (vdd - vcore) above vcore: 0.473 V at tt, 0.458 V at ss and
* 1.14 V. Ten 200k units above and one below draw 0.36 uA.
XRt1    vdd   nt1   vss   rppd w=0.5u l=383u
XRt2    nt1   nt2   vss   rppd w=0.5u l=383u
XRt3    nt2   nt3   vss   rppd w=0.5u l=383u
XRt4    nt3   nt4   vss   rppd w=0.5u l=383u
XRt5    nt4   nt5   vss   rppd w=0.5u l=383u
XRt6    nt5   nt6   vss   rppd w=0.5u l=383u
XRt7    nt6   nt7   vss   rppd w=0.5u l=383u
XRt8    nt7   nt8   vss   rppd w=0.5u l=383u
XRt9    nt8   nt9   vss   rppd w=0.5u l=383u
XRt10   nt9   vbias vss   rppd w=0.5u l=383u
XRb1    vbias vcore vss   rppd w=0.5u l=383u

*-----------------------------------------------------------------------
* filter
*-----------------------------------------------------------------------

* 6 pF against the 182k source, 1.1 us. vdd reaches the gates at 1/11
* of its ripple, a further 36 dB down at 10 MHz.
XCd     vbias vss   cap_cmim w=63.2u l=63.2u

Cw_vbias vbias vss  5f
Cw_nt9  nt9   vss   3f

.ends vcobias
