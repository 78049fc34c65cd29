*=======================================================================
* outbuf.sp  CML-to-CMOS output buffer
*=======================================================================

.subckt outbuf inp inn out vbuf vss

*-----------------------------------------------------------------------
* input coupling
*-----------------------------------------------------------------------

* 80 fF, 3.5 times the stage input, passes 78 % of the swing
XCp     inp    gp     cap_cmim  w=7.3u  l=7.3u
XCn     inn    gn     cap_cmim  w=7.3u  l=7.3u

* 31 k, high-pass corner near 250 MHz with the Miller-divided resistance
XRp     ap     gp     vss  rppd  w=0.5u  l=60u
XRn     an     gn     vss  rppd  w=0.5u  l=60u

*-----------------------------------------------------------------------
* self-biased input inverters
*-----------------------------------------------------------------------

* Wp/Wn 2 puts the trip at 0.61 V, gm/ID 10 and 0.14 mA each at tt
XM1p    ap     gp     vbuf  vbuf  sg13_lv_pmos  w=8u    l=0.13u  ng=4   as=1.740p  ad=1.160p  ps=7.74u   pd=5.16u
XM1n    ap     gp     vss   vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2   as=1.160p  ad=0.580p  ps=5.16u   pd=2.58u
XM2p    an     gn     vbuf  vbuf  sg13_lv_pmos  w=8u    l=0.13u  ng=4   as=1.740p  ad=1.160p  ps=7.74u   pd=5.16u
XM2n    an     gn     vss   vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2   as=1.160p  ad=0.580p  ps=5.16u   pd=2.58u

*-----------------------------------------------------------------------
* gain stage and latch
*-----------------------------------------------------------------------

* Wp/Wn 2.25 makes up for the slower rising edge of bp at the slow corner,
* so the duty cycle stays within 48 to 52 % from slow and cold to fast
XM3p    bp     ap     vbuf  vbuf  sg13_lv_pmos  w=9u    l=0.13u  ng=4   as=1.957p  ad=1.305p  ps=8.49u   pd=5.66u
XM3n    bp     ap     vss   vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2   as=1.160p  ad=0.580p  ps=5.16u   pd=2.58u
XM4p    bn     an     vbuf  vbuf  sg13_lv_pmos  w=9u    l=0.13u  ng=4   as=1.957p  ad=1.305p  ps=8.49u   pd=5.66u
XM4n    bn     an     vss   vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2   as=1.160p  ad=0.580p  ps=5.16u   pd=2.58u

* Half the gain stage. The latch slices bp against bn rather than against
* a trip point, which narrows the duty spread over corners by a third.
* Full size would add 12 ps of delay and 0.3 mW.
XM5p    bn     bp     vbuf  vbuf  sg13_lv_pmos  w=4u    l=0.13u  ng=2   as=1.160p  ad=0.580p  ps=5.16u   pd=2.58u
XM5n    bn     bp     vss   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1   as=0.580p  ad=0.580p  ps=4.58u   pd=4.58u
XM6p    bp     bn     vbuf  vbuf  sg13_lv_pmos  w=4u    l=0.13u  ng=2   as=1.160p  ad=0.580p  ps=5.16u   pd=2.58u
XM6n    bp     bn     vss   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1   as=0.580p  ad=0.580p  ps=4.58u   pd=4.58u

*-----------------------------------------------------------------------
* output driver
*-----------------------------------------------------------------------

* fan-out 4 into the driver gate
XM7p    drv    bp     vbuf  vbuf  sg13_lv_pmos  w=10u   l=0.13u  ng=5   as=1.740p  ad=1.740p  ps=7.74u   pd=7.74u
XM7n    drv    bp     vss   vss   sg13_lv_nmos  w=5u    l=0.13u  ng=2   as=1.450p  ad=0.725p  ps=6.16u   pd=3.08u

* 31 ps edges into 150 fF at tt
XM8p    out    drv    vbuf  vbuf  sg13_lv_pmos  w=40u   l=0.13u  ng=20  as=6.380p  ad=5.800p  ps=28.38u  pd=25.80u
XM8n    out    drv    vss   vss   sg13_lv_nmos  w=20u   l=0.13u  ng=10  as=3.480p  ad=2.900p  ps=15.48u  pd=12.90u

* dummy pre-driver, same load on bn as on bp
XM9p    dummy  bn     vbuf  vbuf  sg13_lv_pmos  w=10u   l=0.13u  ng=5   as=1.740p  ad=1.740p  ps=7.74u   pd=7.74u
XM9n    dummy  bn     vss   vss   sg13_lv_nmos  w=5u    l=0.13u  ng=2   as=1.450p  ad=0.725p  ps=6.16u   pd=3.08u

*-----------------------------------------------------------------------
* wire estimates
*-----------------------------------------------------------------------

Cw_inp  inp    vss    3f
Cw_inn  inn    vss    3f
Cw_drv  drv    vss    2f
Cw_out  out    vss    5f

.ends outbuf
