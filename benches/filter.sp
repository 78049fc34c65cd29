filter testbench: preset to vmid from both rails
*=======================================================================
* filter.sp  loop filter preset time and accuracy
*=======================================================================

.param vstart = 0
.param level  = 0
.param tpre   = 20n

*-----------------------------------------------------------------------
* supplies and reference current
*-----------------------------------------------------------------------

Vdd     vdd   0     {vdd}
Vss     vss   0     0

Iref    vdd   iref  20u
Xbias   iref  ibias icml1 icml2 vdd vss bias

* cmlbuf ibias ports, a copy of their 1.5u/0.5u diode
XMl1    icml1 icml1 vss vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMl2    icml2 icml2 vss vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

*-----------------------------------------------------------------------
* logic inputs through kit buffers
*-----------------------------------------------------------------------

* pump idle: up and dn low, nominal icp 32
Vlo     lo    0     0
Vhi     hi    0     {vdd}
Xbup    up    lo    vdd vss sg13g2_buf_2
Xbupb   upb   hi    vdd vss sg13g2_buf_2
Xbdn    dn    lo    vdd vss sg13g2_buf_2
Xbdnb   dnb   hi    vdd vss sg13g2_buf_2
Xbi0    icp0  lo    vdd vss sg13g2_buf_2
Xbi1    icp1  lo    vdd vss sg13g2_buf_2
Xbi2    icp2  lo    vdd vss sg13g2_buf_2
Xbi3    icp3  lo    vdd vss sg13g2_buf_2
Xbi4    icp4  lo    vdd vss sg13g2_buf_2
Xbi5    icp5  hi    vdd vss sg13g2_buf_2

* 0.40 V reference through 1 k
Vvref   vrefs 0     0.4
Rvref   vrefs vref  1k

* one preset asserted after tpre, 100 ps edge; level 0 vmid, 1 low, 2 high
Vpre    prei  0     pulse(0 {level == 0 ? vdd : 0} {tpre} 100p 100p 1 2)
Vprel   prel  0     pulse(0 {level == 1 ? vdd : 0} {tpre} 100p 100p 1 2)
Vpreh   preh  0     pulse(0 {level == 2 ? vdd : 0} {tpre} 100p 100p 1 2)
Xbpre   preset prei vdd vss sg13g2_buf_2
Xbprel  preset_low prel vdd vss sg13g2_buf_2
Xbpreh  preset_high preh vdd vss sg13g2_buf_2

*-----------------------------------------------------------------------
* pump, filter and oscillator load
*-----------------------------------------------------------------------

Xcp     up upb dn dnb in ibias vref icp0 icp1 icp2 icp3 icp4 icp5 vdd vss cp
Xfil    in    vtune preset preset_low preset_high vdd vss filter

* oscillator core as the vtune load, tank nodes held at the core rail so
* that it cannot start and the varactor sits at its DC bias
Vcore   vcore 0     {vcore}
Xvb     vbias vcore vdd   vss   vcobias
Xvco    vcore vcore vtune vcore vbias vss vcocore

* every filter node starts at vstart
.ic v(in)={vstart} v(xfil.n1)={vstart} v(vtune)={vstart} v(xvco.nvar)={vstart}

.options method=trap reltol=1e-4

*-----------------------------------------------------------------------
* measurements
*-----------------------------------------------------------------------

.control
* The preset time is 3 us from tpre. The error is the worst distance from
* vmid between then and 5 us, the settling time the last 5 mV crossing.

* start from 0 V
alterparam vstart = 0
reset
tran 2n 5u
let vmid = v(xfil.vmid)
let err = abs(v(vtune) - vmid)
meas tran settle_lo when err=5m cross=last > /dev/null
meas tran err_lo max err from=3.02u to=5u > /dev/null
meas tran vmid_lo find vmid at=5u > /dev/null
let vdd_now = v(vdd)[0]
set loplot = $curplot

* start from vdd
alterparam vstart = $&vdd_now
reset
tran 2n 5u
let vmid = v(xfil.vmid)
let err = abs(v(vtune) - vmid)
meas tran settle_hi when err=5m cross=last > /dev/null
meas tran err_hi max err from=3.02u to=5u > /dev/null
set hiplot = $curplot

* low level, from vdd
alterparam level = 1
reset
tran 2n 5u
let target = v(xfil.vlow)
let err = abs(v(vtune) - target)
meas tran settle_low when err=5m cross=last > /dev/null
meas tran err_low max err from=3.02u to=5u > /dev/null
meas tran vlow find target at=5u > /dev/null
set lowplot = $curplot

* high level, from 0 V
alterparam vstart = 0
alterparam level = 2
reset
tran 2n 5u
let target = v(xfil.vhigh)
let err = abs(v(vtune) - target)
meas tran settle_high when err=5m cross=last > /dev/null
meas tran err_high max err from=3.02u to=5u > /dev/null
meas tran vhigh find target at=5u > /dev/null

let settle_lo = {$loplot}.settle_lo
let err_lo = {$loplot}.err_lo
let settle_hi = {$hiplot}.settle_hi
let err_hi = {$hiplot}.err_hi
let settle = (settle_lo + settle_hi + abs(settle_lo - settle_hi))/2
let worst = (err_lo + err_hi + abs(err_lo - err_hi))/2
let preset_ns = 1e9*(settle - 20e-9)
let preset_err_mv = 1e3*worst
let vmid_v = {$loplot}.vmid_lo
let settle_l = {$lowplot}.settle_low
let settle_ends = (settle_l + settle_high + abs(settle_l - settle_high))/2
let err_l = {$lowplot}.err_low
let worst_ends = (err_l + err_high + abs(err_l - err_high))/2
let preset_ends_ns = 1e9*(settle_ends - 20e-9)
let preset_ends_err_mv = 1e3*worst_ends
let vlow_v = {$lowplot}.vlow
let vhigh_v = vhigh
print preset_ns preset_err_mv vmid_v preset_ends_ns preset_ends_err_mv vlow_v vhigh_v
.endc

.end
