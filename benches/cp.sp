cp testbench: up and down currents over the tuning window, net charge behind the pfd
*=======================================================================
* cp.sp  charge pump currents, balance, icp steps and net charge
*=======================================================================

.param upon  = 1
.param dnon  = 0
.param code  = 32
.param vt    = 0.57

*-----------------------------------------------------------------------
* supplies and reference current
*-----------------------------------------------------------------------

Vdd     vdd   0     {vdd}
Vddcp   vddcp 0     {vdd}
Vss     vss   0     0

* the chip's 20 uA reference into the bias block
Iref    vdd   iref  20u

Xbias   iref  ibsense icml1 icml2 vdd vss bias

* ammeter on the pump's bias current
Vib     ibsense ibias 0

* 0.40 V reference through 1 k, as from the ADC chip's bandgap
Vvref   vrefs 0     0.4
Rvref   vrefs vref  1k

* cmlbuf ibias ports, a copy of their 1.5u/0.5u diode
XMl1    icml1 icml1 vss vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMl2    icml2 icml2 vss vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

*-----------------------------------------------------------------------
* static logic levels through kit buffers
*-----------------------------------------------------------------------

Vup     upi   0     {vdd*upon}
Vupb    upbi  0     {vdd*(1-upon)}
Vdn     dni   0     {vdd*dnon}
Vdnb    dnbi  0     {vdd*(1-dnon)}
Xbup    up    upi   vdd vss sg13g2_buf_2
Xbupb   upb   upbi  vdd vss sg13g2_buf_2
Xbdn    dn    dni   vdd vss sg13g2_buf_2
Xbdnb   dnb   dnbi  vdd vss sg13g2_buf_2

* icp code as a voltage so that one dc sweep steps every code
Vcode   code  0     {code}
Bi0     i0    0     v = {vdd}*(floor((v(code)+0.5)/1)  - 2*floor((v(code)+0.5)/2))
Bi1     i1    0     v = {vdd}*(floor((v(code)+0.5)/2)  - 2*floor((v(code)+0.5)/4))
Bi2     i2    0     v = {vdd}*(floor((v(code)+0.5)/4)  - 2*floor((v(code)+0.5)/8))
Bi3     i3    0     v = {vdd}*(floor((v(code)+0.5)/8)  - 2*floor((v(code)+0.5)/16))
Bi4     i4    0     v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bi5     i5    0     v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Xbi0    icp0  i0    vdd vss sg13g2_buf_2
Xbi1    icp1  i1    vdd vss sg13g2_buf_2
Xbi2    icp2  i2    vdd vss sg13g2_buf_2
Xbi3    icp3  i3    vdd vss sg13g2_buf_2
Xbi4    icp4  i4    vdd vss sg13g2_buf_2
Xbi5    icp5  i5    vdd vss sg13g2_buf_2

*-----------------------------------------------------------------------
* pump, output held at vtune
*-----------------------------------------------------------------------

Xdut    up upb dn dnb out ibias vref icp0 icp1 icp2 icp3 icp4 icp5 vddcp vss cp

* positive current leaves the pump
Vout    out   0     {vt}

* copy of the filter's R1, read at 0.1 V
Vr1     r1    0     0.1
XRr1    r1    vss   vss   rppd w=1u l=92.6u

*-----------------------------------------------------------------------
* second pump behind the pfd, as in the synthesizer
*-----------------------------------------------------------------------

* Aligned ref and div edges through kit buffers, so the pulses are the
* pfd's own reset width. The detector's up drives the pump's sink, since
* the oscillator falls in frequency as vtune rises.
Iref2   vdd   iref2 20u
Xbias2  iref2 ibias2 icml3 icml4 vdd vss bias
XMl3    icml3 icml3 vss vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMl4    icml4 icml4 vss vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

Vclk    clk   0     pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
Xbref   pref  clk   vdd vss sg13g2_buf_2
Xbdiv   pdiv  clk   vdd vss sg13g2_buf_2
* run rises on the second ref edge, so the pulse at 34 ns is the third
Xpfd    pref  pdiv  pup pupb pdn pdnb vdd prun phold vdd vss pfd

Xdut2   pdn pdnb pup pupb out2 ibias2 vref icp0 icp1 icp2 icp3 icp4 icp5 vddcp2 vss cp
Vout2   out2  0     {vt}
Vddcp2  vddcp2 0    {vdd}
Cw_pup  pup   vss   3f   $ est. wire
Cw_pupb pupb  vss   3f   $ est. wire
Cw_pdn  pdn   vss   3f   $ est. wire
Cw_pdnb pdnb  vss   3f   $ est. wire

*-----------------------------------------------------------------------
* third pump behind a pfd held off by pump_enable
*-----------------------------------------------------------------------

* div 1 ns after ref, about 47 fC a cycle were the detector enabled
Iref3   vdd   iref3 20u
Xbias3  iref3 ibias3 icml5 icml6 vdd vss bias
XMl5    icml5 icml5 vss vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMl6    icml6 icml6 vss vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

Vlate   late  0     pulse(0 {vdd} 3n 100p 100p 3.9n 8n)
Xbref3  qref  clk   vdd vss sg13g2_buf_2
Xbdiv3  qdiv  late  vdd vss sg13g2_buf_2
Venin   enin  0     0
Xben    qen   enin  vdd vss sg13g2_buf_2
Xpfd3   qref  qdiv  qup qupb qdn qdnb qen qrun qhold vdd vss pfd

Xdut3   qdn qdnb qup qupb out3 ibias3 vref icp0 icp1 icp2 icp3 icp4 icp5 vddcp3 vss cp
Vout3   out3  0     {vt}
Vddcp3  vddcp3 0    {vdd}
Cw_qup  qup   vss   3f   $ est. wire
Cw_qupb qupb  vss   3f   $ est. wire
Cw_qdn  qdn   vss   3f   $ est. wire
Cw_qdnb qdnb  vss   3f   $ est. wire

* Go straight to gmin stepping. The first Newton pass from zero left one
* mismatch sample (seed 7) with no operating point at vout 0.35 V.
.options reltol=1e-5 noopiter

*-----------------------------------------------------------------------
* measurements
*-----------------------------------------------------------------------

.control
* up current over the window
dc vout 0.35 0.80 0.01
let iup = i(vout)
set upplot = $curplot

* down current over the window
alterparam upon = 0
alterparam dnon = 1
reset
dc vout 0.35 0.80 0.01
let idn = -i(vout)
set dnplot = $curplot

* both on, as during the detector's reset overlap: the difference alone
* reaches out while dum carries nothing, so the follower stays in its range
alterparam upon = 1
reset
dc vout 0.35 0.80 0.01
let idiff = i(vout)
let idn = {$dnplot}.idn
let iup = {$upplot}.iup

let mean = (iup + idn)/2
let mismatch = 100*abs(idiff)/mean
let mismatch_pct = vecmax(mismatch)
let iup_ua = 1e6*iup[22]
let idn_ua = 1e6*idn[22]
let ibias_ua = 1e6*{$dnplot}.i(vib)[22]
let vibias_v = {$dnplot}.v(ibias)[22]
let power_mw = -1e3*v(vddcp)[22]*i(vddcp)[22]
print mismatch_pct iup_ua idn_ua ibias_ua vibias_v power_mw

* dummy follower, both switches off
alterparam upon = 0
alterparam dnon = 0
reset
dc vout 0.35 0.80 0.01
let follower_err_mv = 1e3*vecmax(abs(v(xdut.dum) - v(out)))
let leak_na = 1e9*vecmax(abs(i(vout)))
print follower_err_mv leak_na

* up current at every icp code, 0.57 V
alterparam upon = 1
reset
dc vcode 0 63 1
let icp = i(vout)
let icp_min_ua = 1e6*icp[0]
let icp_max_ua = 1e6*icp[63]
let icp_nom_ua = 1e6*icp[32]
let icp_range = icp[63]/icp[0]
let icp_nonmonotonic = vecmax(icp[0,62] ge icp[1,63])

* Each code's step is to the next larger current of any code, so the
* largest is taken in current order even where the codes are not
* monotonic; the largest current has none and is left at zero.
let step = 0*icp
let k = 0
while k < 64
  let above = icp + (icp le icp[k])
  let next = vecmin(above)
  if next < 0.5
    let step[k] = 100*(next - icp[k])/icp[k]
  end
  let k = k + 1
end
let icp_step_max_pct = vecmax(step)
print icp_step_max_pct icp_nonmonotonic icp_min_ua icp_max_ua icp_nom_ua icp_range

* Icp x R1 at code 36, R1 from its copy at 0.1 V
let r1_kohm = 1e-3*0.1/abs(i(vr1)[0])
let icp_r1_product = 1e6*icp[36]*r1_kohm
print r1_kohm icp_r1_product

* top code over the window, each current against its value at 0.57 V
alterparam code = 63
reset
dc vout 0.35 0.80 0.01
let iup63 = i(vout)
set topplot = $curplot
alterparam upon = 0
alterparam dnon = 1
reset
dc vout 0.35 0.80 0.01
let idn63 = -i(vout)
let iup63 = {$topplot}.iup63
let up_dev = abs(iup63/iup63[22] - 1)
let dn_dev = abs(idn63/idn63[22] - 1)
let icp_top_droop_pct = 100*vecmax(up_dev + dn_dev + abs(up_dev - dn_dev))/2
let icp_top_mismatch_pct = 100*vecmax(abs(iup63 - idn63)/(iup63 + idn63)*2)
print icp_top_droop_pct icp_top_mismatch_pct

* net charge a cycle behind the pfd at the nominal code, 0.57 V, with the
* pulses that the pfd's own reset gives
alterparam code = 32
alterparam upon = 1
alterparam dnon = 0
reset
tran 1p 50n 0 20p
let half = v(vdd)[0]/2
meas tran pump_reset_ps trig v(pup) val=$&half rise=3 targ v(pup) val=$&half fall=3
meas tran q_last integ i(vout2) from=41n to=49n
meas tran q_prev integ i(vout2) from=33n to=41n
meas tran i_pump2 avg i(vddcp2) from=41n to=49n
let pump_reset_ps = 1e12*pump_reset_ps
let net_charge_fc = 1e15*q_last
let net_charge_drift_fc = 1e15*(q_last - q_prev)
let pump2_supply_ua = -1e6*i_pump2
print pump_reset_ps net_charge_fc net_charge_drift_fc pump2_supply_ua

* charge a cycle with the detector held off, either sign
meas tran q_off integ i(vout3) from=41n to=49n
let disabled_charge_fc = 1e15*abs(q_off)
print disabled_charge_fc
.endc

.end
