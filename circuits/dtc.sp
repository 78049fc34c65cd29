*=======================================================================
* dtc.sp  9-bit digital-to-time converter
*=======================================================================

*-----------------------------------------------------------------------
* unit capacitor groups
*-----------------------------------------------------------------------
* Every bit is built from whole minimum cap_cmim units, because the
* perimeter term of a larger plate would not track the area term over
* the cap corners and would show as a step at the major carries.

.subckt dtc_caps4 top bot
XC1 top bot cap_cmim w=1.14u l=1.14u  $ minimum plate, 2.1 fF
XC2 top bot cap_cmim w=1.14u l=1.14u  $ minimum plate
XC3 top bot cap_cmim w=1.14u l=1.14u  $ minimum plate
XC4 top bot cap_cmim w=1.14u l=1.14u  $ minimum plate
.ends dtc_caps4

.subckt dtc_caps16 top bot
X1 top bot dtc_caps4
X2 top bot dtc_caps4
X3 top bot dtc_caps4
X4 top bot dtc_caps4
.ends dtc_caps16

.subckt dtc_caps64 top bot
X1 top bot dtc_caps16
X2 top bot dtc_caps16
X3 top bot dtc_caps16
X4 top bot dtc_caps16
.ends dtc_caps64

*-----------------------------------------------------------------------
* delay line
*-----------------------------------------------------------------------

.subckt dtc in out code0 code1 code2 code3 code4 code5 code6 code7 code8 vdd vss

* input inverters
XMNA na in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ 5 fF on the reference buffer
XMPA na in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ 2x nmos, mid-rail trip point
XMNB nb na vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ fan-out 3 into the ramp nmos
XMPB nb na vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ 2x nmos, mid-rail trip point

* ramp reset delay
XMND1 nd1 na  vss      vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ long channel, slow on purpose
XMPD1 nd1 na  vdd      vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ long channel, slow on purpose
XCD1  nd1 vss cap_cmim                  w=3u   l=3u                                               $ 14 fF delay load
XMND2 nd2 nd1 vss      vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ long channel, slow on purpose
XMPD2 nd2 nd1 vdd      vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ long channel, slow on purpose
XCD2  nd2 vss cap_cmim                  w=3u   l=3u                                               $ 14 fF delay load

* ramp pull-up gate
XMNP1 pg  na  np1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ series pair, 2x
XMNP2 np1 nd2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ series pair, 2x
XMPP1 pg  na  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ pull-up off within a gate delay
XMPP2 pg  nd2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ matches XMPP1

* ramp stage
XMNR ramp nb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.725p ad=0.3625p ps=6.16u pd=3.08u   $ 1.2 ps step at tt
XMPR ramp pg vdd vdd sg13_lv_pmos w=24u  l=0.13u ng=8 as=4.35p  ad=3.48p   ps=32.9u pd=26.32u  $ 0.25 ns on the full bank, 3 ns to settle

* restoring inverters
XMN3 n3 ramp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u  $ strong, reads the ramp near its trip point
XMP3 n3 ramp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ 2x nmos, mid-rail trip point
XMN4 n4 n3   vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ isolates the output load
XMP4 n4 n3   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ 2x nmos, mid-rail trip point

* output driver
XMN5 out n4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ flip-flop clock, nand input, 10 fF wire
XMP5 out n4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ 2x nmos, mid-rail trip point

* upper-bit gate drivers
* The off switches of the large bits see their plates swing by 1 V. Each
* gate is held by a driver scaled with its bit, so that the gate bounce
* per unit is nearly the same for every bit and the major carries stay
* close to one step.
XMNG5a gb5 code5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u  pd=1.58u  $ light load on the kit buffer
XMPG5a gb5 code5 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u  $ 2x nmos
XMNG5b g5  gb5   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u  $ 32 units
XMPG5b g5  gb5   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u  $ turn-on speed only
XMNG6a gb6 code6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u  pd=1.58u  $ light load on the kit buffer
XMPG6a gb6 code6 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u  $ 2x nmos
XMNG6b g6  gb6   vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u  $ 64 units
XMPG6b g6  gb6   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u  $ turn-on speed only
XMNG7a gb7 code7 vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u  $ fan-out 4
XMPG7a gb7 code7 vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u  $ 2x nmos
XMNG7b g7  gb7   vss vss sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.16p  ad=0.58p  ps=9.16u  pd=4.58u  $ 128 units
XMPG7b g7  gb7   vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.16p  ad=0.58p  ps=9.16u  pd=4.58u  $ turn-on speed only
XMNG8a gb8 code8 vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u  $ fan-out 5
XMPG8a gb8 code8 vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u  $ 2x nmos
XMNG8b g8  gb8   vss vss sg13_lv_nmos w=8u   l=0.13u ng=4 as=1.74p  ad=1.16p  ps=13.74u pd=9.16u  $ 256 units
XMPG8b g8  gb8   vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=4 as=1.74p  ad=1.16p  ps=13.74u pd=9.16u  $ turn-on speed only

* plate reset
* rst is high from the output edge until the ramp pull-up turns on. It
* grounds the floating plates while the ramp is low, so a plate never
* starts an edge below ground whatever the previous codes were.
XMNQ1 rstb out  np2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ series pair
XMNQ2 np2  pg   vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ series pair
XMPQ1 rstb out  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ 2 fF on the output
XMPQ2 rstb pg   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ ends rst a gate delay after pg
XMNQ  rst  rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=5.16u pd=2.58u  $ 100 fF of reset gates
XMPQ  rst  rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ 100 fF of reset gates

* switched bank, binary in units
XC0  ramp b0 cap_cmim   w=1.14u l=1.14u  $ one unit
XC1a ramp b1 cap_cmim   w=1.14u l=1.14u  $ one unit
XC1b ramp b1 cap_cmim   w=1.14u l=1.14u  $ one unit
XC2  ramp b2 dtc_caps4
XC3a ramp b3 dtc_caps4
XC3b ramp b3 dtc_caps4
XC4  ramp b4 dtc_caps16
XC5a ramp b5 dtc_caps16
XC5b ramp b5 dtc_caps16
XC6  ramp b6 dtc_caps64
XC7a ramp b7 dtc_caps64
XC7b ramp b7 dtc_caps64
XC8a ramp b8 dtc_caps64
XC8b ramp b8 dtc_caps64
XC8c ramp b8 dtc_caps64
XC8d ramp b8 dtc_caps64

* plate switches, one 0.3 um finger a unit
XMS0 b0 code0 vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1   as=0.087p  ad=0.087p  ps=1.18u   pd=1.18u    $ 10 ps with the unit, 0.3 fF off
XMS1 b1 code1 vss vss sg13_lv_nmos w=0.6u  l=0.13u ng=2   as=0.174p  ad=0.174p  ps=2.36u   pd=2.36u    $ 2 units
XMS2 b2 code2 vss vss sg13_lv_nmos w=1.2u  l=0.13u ng=4   as=0.348p  ad=0.348p  ps=4.72u   pd=4.72u    $ 4 units
XMS3 b3 code3 vss vss sg13_lv_nmos w=2.4u  l=0.13u ng=8   as=0.696p  ad=0.696p  ps=9.44u   pd=9.44u    $ 8 units
XMS4 b4 code4 vss vss sg13_lv_nmos w=4.8u  l=0.13u ng=16  as=1.392p  ad=1.392p  ps=18.88u  pd=18.88u   $ 16 units
XMS5 b5 g5    vss vss sg13_lv_nmos w=9.6u  l=0.13u ng=32  as=2.784p  ad=2.784p  ps=37.76u  pd=37.76u   $ 32 units
XMS6 b6 g6    vss vss sg13_lv_nmos w=19.2u l=0.13u ng=64  as=5.568p  ad=5.568p  ps=75.52u  pd=75.52u   $ 64 units
XMS7 b7 g7    vss vss sg13_lv_nmos w=38.4u l=0.13u ng=128 as=11.136p ad=11.136p ps=151.04u pd=151.04u  $ 128 units
XMS8 b8 g8    vss vss sg13_lv_nmos w=76.8u l=0.13u ng=256 as=22.272p ad=22.272p ps=302.08u pd=302.08u  $ 256 units

* plate reset switches, one 0.15 um finger a unit
XMZ0 b0 rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1   as=0.0435p ad=0.0435p ps=0.88u   pd=0.88u    $ minimum, 3 ns window
XMZ1 b1 rst vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=2   as=0.087p  ad=0.087p  ps=1.76u   pd=1.76u    $ 2 units
XMZ2 b2 rst vss vss sg13_lv_nmos w=0.6u  l=0.13u ng=4   as=0.174p  ad=0.174p  ps=3.52u   pd=3.52u    $ 4 units
XMZ3 b3 rst vss vss sg13_lv_nmos w=1.2u  l=0.13u ng=8   as=0.348p  ad=0.348p  ps=7.04u   pd=7.04u    $ 8 units
XMZ4 b4 rst vss vss sg13_lv_nmos w=2.4u  l=0.13u ng=16  as=0.696p  ad=0.696p  ps=14.08u  pd=14.08u   $ 16 units
XMZ5 b5 rst vss vss sg13_lv_nmos w=4.8u  l=0.13u ng=32  as=1.392p  ad=1.392p  ps=28.16u  pd=28.16u   $ 32 units
XMZ6 b6 rst vss vss sg13_lv_nmos w=9.6u  l=0.13u ng=64  as=2.784p  ad=2.784p  ps=56.32u  pd=56.32u   $ 64 units
XMZ7 b7 rst vss vss sg13_lv_nmos w=19.2u l=0.13u ng=128 as=5.568p  ad=5.568p  ps=112.64u pd=112.64u  $ 128 units
XMZ8 b8 rst vss vss sg13_lv_nmos w=38.4u l=0.13u ng=256 as=11.136p ad=11.136p ps=225.28u pd=225.28u  $ 256 units

* wiring
Cw_na   na   vss 2f   $ est. wire
Cw_ramp ramp vss 20f  $ est. wire over the bank
Cw_n3   n3   vss 1f   $ est. wire
Cw_pg   pg   vss 2f   $ est. wire
Cw_rst  rst  vss 10f  $ est. wire over the bank
Cw_out  out  vss 10f  $ est. wire to pfd and sampler

.ends dtc
