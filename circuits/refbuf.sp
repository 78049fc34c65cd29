*=======================================================================
* refbuf.sp  reference input buffer
*=======================================================================

.subckt refbuf in out vdd vss

* input inverter
XMN1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ 5 fF on ref_in, 100 ps edges from 50 ohm
XMP1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ 2x nmos, mid-rail trip point

* output inverter
XMN2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u  $ fan-out 3, dtc input and clock root
XMP2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ 2x nmos, mid-rail trip point

* wiring
Cw_mid mid vss 1f  $ est. wire
Cw_out out vss 5f  $ est. wire to the dtc and the clock root

.ends refbuf
