*=======================================================================
* coil.sp  centre-tapped coil model of ideal L, K, R and C
*=======================================================================

.subckt coil a b ct

*-----------------------------------------------------------------------
* half a, two pi sections
*-----------------------------------------------------------------------

* 0.628 nH a half, 0.93 nH with the mutual, Q 11 at 3.6 GHz
L1a     a     ma1   0.314n
R1a     ma1   m1a   0.954
L2a     m1a   ma2   0.314n
R2a     ma2   ct    0.954

*-----------------------------------------------------------------------
* half b, two pi sections
*-----------------------------------------------------------------------

* Written from the tap outwards, in the direction of the differential
* current, so the mutual adds in the differential mode.
R2b     ct    mb2   0.954
L2b     mb2   m1b   0.314n
R1b     m1b   mb1   0.954
L1b     mb1   b     0.314n

*-----------------------------------------------------------------------
* coupling
*-----------------------------------------------------------------------

* k 0.48 alone gives sqrt((1+k)/(1-k)) = 1.69. The biased pair and the
* varactor add capacitance that the common mode does not see, which
* lifts the ratio to about 2 in the tank. L(1+k) is kept from k 0.42,
* so the differential inductance and band 7 stay in place.
K1      L1a   L1b   0.48
K2      L2a   L2b   0.48

*-----------------------------------------------------------------------
* winding capacitance
*-----------------------------------------------------------------------

* The model has no vss port, so the winding-to-substrate capacitance
* returns to node 0. Benches tie vss to node 0.
Csa     a     0     10f
Csma    m1a   0     20f
Csb     b     0     10f
Csmb    m1b   0     20f
Csct    ct    0     20f

.ends coil
