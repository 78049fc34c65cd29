filter testbench: 16-level preset from the rails and from code to code
*=======================================================================
* filter.sp  loop filter preset time, levels and release step
*=======================================================================

.param vstart = 0
.param first  = 8
.param walk   = 0
.param tpre   = 20n
.param trel   = 1.22u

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

* preset from tpre to trel, 100 ps edges
Vpre    prei  0     pulse(0 {vdd} {tpre} 100p 100p {trel - tpre} 1)
Xbpre   preset prei vdd vss sg13g2_buf_2

* The code is held at first. With walk set it steps every 0.5 us after
* the first 0.8 us through the sequence below, which holds 0 to 15 and
* 15 to 0 and reaches every code. The bits switch within 1 ps of each
* other and get their edges from the buffers.
Vcode   codev 0     pwl(0 {first} 0.82u {first} 0.820001u {walk ? 0 : first}
+                   1.32u {walk ? 0 : first} 1.320001u {walk ? 15 : first}
+                   1.82u {walk ? 15 : first} 1.820001u {walk ? 0 : first}
+                   2.32u {walk ? 0 : first} 2.320001u {walk ? 14 : first}
+                   2.82u {walk ? 14 : first} 2.820001u {walk ? 1 : first}
+                   3.32u {walk ? 1 : first} 3.320001u {walk ? 13 : first}
+                   3.82u {walk ? 13 : first} 3.820001u {walk ? 2 : first}
+                   4.32u {walk ? 2 : first} 4.320001u {walk ? 12 : first}
+                   4.82u {walk ? 12 : first} 4.820001u {walk ? 3 : first}
+                   5.32u {walk ? 3 : first} 5.320001u {walk ? 11 : first}
+                   5.82u {walk ? 11 : first} 5.820001u {walk ? 4 : first}
+                   6.32u {walk ? 4 : first} 6.320001u {walk ? 10 : first}
+                   6.82u {walk ? 10 : first} 6.820001u {walk ? 5 : first}
+                   7.32u {walk ? 5 : first} 7.320001u {walk ? 9 : first}
+                   7.82u {walk ? 9 : first} 7.820001u {walk ? 6 : first}
+                   8.32u {walk ? 6 : first} 8.320001u {walk ? 7 : first})
Bc0     c0i   0     v = {vdd}*(floor(v(codev)+0.5) - 2*floor((v(codev)+0.5)/2))
Bc1     c1i   0     v = {vdd}*(floor((v(codev)+0.5)/2) - 2*floor((v(codev)+0.5)/4))
Bc2     c2i   0     v = {vdd}*(floor((v(codev)+0.5)/4) - 2*floor((v(codev)+0.5)/8))
Bc3     c3i   0     v = {vdd}*(floor((v(codev)+0.5)/8) - 2*floor((v(codev)+0.5)/16))
Xbc0    preset0 c0i vdd vss sg13g2_buf_2
Xbc1    preset1 c1i vdd vss sg13g2_buf_2
Xbc2    preset2 c2i vdd vss sg13g2_buf_2
Xbc3    preset3 c3i vdd vss sg13g2_buf_2

*-----------------------------------------------------------------------
* pump, filter and oscillator load
*-----------------------------------------------------------------------

Xcp     up upb dn dnb in ibias vref icp0 icp1 icp2 icp3 icp4 icp5 vdd vss cp
Xfil    in    vtune preset preset0 preset1 preset2 preset3 vdd vss filter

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
* Every error is the larger distance of vtune and of C1's node from the
* selected tap's settled voltage, over the last 50 ns before the code
* changes or the preset opens. The settling time is the last 5 mV
* crossing of that error. The release step is vtune 350 ns after the
* preset opens less its mean over the last 50 ns before. A measurement
* that fails keeps its start value, which is set far out of limits so
* that it cannot pass.

*-----------------------------------------------------------------------
* code 8 from 0 V, then the walk
*-----------------------------------------------------------------------

alterparam vstart = 0
alterparam first = 8
alterparam walk = 1
alterparam trel = 8.82u
reset
tran 2n 9.22u 0 5n
let vdd_now = v(vdd)[0]

let walk_err = 0
let settle_far = 0
let index = 0
foreach code 8 0 15 0 14 1 13 2 12 3 11 4 10 5 9 6 7
  let tend = 0.82u + 0.5u*index
  let tchange = tend - 0.5u
  if index = 0
    let tchange = 20n
  end
  let twin = tend - 50n
  let lvl = -1
  meas tran lvl find v(xfil.t$code) at=$&tend > /dev/null
  let ev = abs(v(vtune) - lvl)
  let en = abs(v(xfil.n1) - lvl)
  let err = (ev + en + abs(ev - en))/2
  let e = 1
  meas tran e max err from=$&twin to=$&tend > /dev/null
  if index = 0
    let err_mid_lo = e
    let s = 1
    meas tran s when err=5m cross=last from=$&tchange to=$&tend > /dev/null
    let settle_mid_lo = s - tchange
  else
    let walk_err = (walk_err + e + abs(walk_err - e))/2
  end
  if index = 2 | index = 3
    let s = 1
    meas tran s when err=5m cross=last from=$&tchange to=$&tend > /dev/null
    let s = s - tchange
    let settle_far = (settle_far + s + abs(settle_far - s))/2
  end
  let index = index + 1
end

* taps against their nominal share of vdd
let level_dev = 0
let k = 0
while k < 16
  let lv = 1
  meas tran lv find v(xfil.t$&k) at=8.8u > /dev/null
  let dv = 1
  let dv = abs(lv - vdd_now*(0.333 + k*0.292/15))
  let level_dev = (level_dev + dv + abs(level_dev - dv))/2
  let k = k + 1
end
let vlow = -1
let vmid = -1
let vhigh = -1
meas tran vlow find v(xfil.t0) at=8.8u > /dev/null
meas tran vmid find v(xfil.t8) at=8.8u > /dev/null
meas tran vhigh find v(xfil.t15) at=8.8u > /dev/null

let before = 1
let after = -1
meas tran before avg v(vtune) from=8.77u to=8.82u > /dev/null
meas tran after find v(vtune) at=9.17u > /dev/null
let release = abs(after - before)
set walkplot = $curplot

*-----------------------------------------------------------------------
* one code from a rail, then the release
*-----------------------------------------------------------------------

alterparam walk = 0
alterparam trel = 1.22u

* code 8 from vdd
alterparam vstart = $&vdd_now
alterparam first = 8
reset
tran 2n 1.62u 0 5n
let lvl = -1
meas tran lvl find v(xfil.t8) at=1.22u > /dev/null
let ev = abs(v(vtune) - lvl)
let en = abs(v(xfil.n1) - lvl)
let err = (ev + en + abs(ev - en))/2
let err_mid_hi = 1
let s_mid_hi = 1
let before = 1
let after = -1
meas tran err_mid_hi max err from=1.17u to=1.22u > /dev/null
meas tran s_mid_hi when err=5m cross=last from=20n to=1.22u > /dev/null
meas tran before avg v(vtune) from=1.17u to=1.22u > /dev/null
meas tran after find v(vtune) at=1.57u > /dev/null
let release_mid = abs(after - before)
set midplot = $curplot

* code 0 from vdd
alterparam first = 0
reset
tran 2n 1.62u 0 5n
let lvl = -1
meas tran lvl find v(xfil.t0) at=1.22u > /dev/null
let ev = abs(v(vtune) - lvl)
let en = abs(v(xfil.n1) - lvl)
let err = (ev + en + abs(ev - en))/2
let err_low = 1
let s_low = 1
let before = 1
let after = -1
meas tran err_low max err from=1.17u to=1.22u > /dev/null
meas tran s_low when err=5m cross=last from=20n to=1.22u > /dev/null
meas tran before avg v(vtune) from=1.17u to=1.22u > /dev/null
meas tran after find v(vtune) at=1.57u > /dev/null
let release_low = abs(after - before)
set lowplot = $curplot

* code 15 from 0 V
alterparam vstart = 0
alterparam first = 15
reset
tran 2n 1.62u 0 5n
let lvl = -1
meas tran lvl find v(xfil.t15) at=1.22u > /dev/null
let ev = abs(v(vtune) - lvl)
let en = abs(v(xfil.n1) - lvl)
let err = (ev + en + abs(ev - en))/2
let err_high = 1
let s_high = 1
let before = 1
let after = -1
meas tran err_high max err from=1.17u to=1.22u > /dev/null
meas tran s_high when err=5m cross=last from=20n to=1.22u > /dev/null
meas tran before avg v(vtune) from=1.17u to=1.22u > /dev/null
meas tran after find v(vtune) at=1.57u > /dev/null
let release_high = abs(after - before)

*-----------------------------------------------------------------------
* figures
*-----------------------------------------------------------------------

let err_mid_lo = {$walkplot}.err_mid_lo
let walk_err = {$walkplot}.walk_err
let err_mid_hi = {$midplot}.err_mid_hi
let err_low = {$lowplot}.err_low
let worst_mid = (err_mid_lo + err_mid_hi + abs(err_mid_lo - err_mid_hi))/2
let worst = (worst_mid + walk_err + abs(worst_mid - walk_err))/2
let worst_ends = (err_low + err_high + abs(err_low - err_high))/2
let preset_err_mv = 1e3*worst
let preset_ends_err_mv = 1e3*worst_ends

let settle_mid_lo = {$walkplot}.settle_mid_lo
let settle_mid_hi = {$midplot}.s_mid_hi - 20n
let settle_mid = (settle_mid_lo + settle_mid_hi + abs(settle_mid_lo - settle_mid_hi))/2
let settle_low = {$lowplot}.s_low - 20n
let settle_high = s_high - 20n
let settle_ends = (settle_low + settle_high + abs(settle_low - settle_high))/2
let preset_ns = 1e9*settle_mid
let preset_ends_ns = 1e9*settle_ends
let preset_settle_ns = 1e9*{$walkplot}.settle_far

let release_walk = {$walkplot}.release
let release_mid = {$midplot}.release_mid
let release_low = {$lowplot}.release_low
let worst_release = (release_walk + release_mid + abs(release_walk - release_mid))/2
let worst_release = (worst_release + release_low + abs(worst_release - release_low))/2
let worst_release = (worst_release + release_high + abs(worst_release - release_high))/2
let preset_release_mv = 1e3*worst_release

let preset_level_dev_mv = 1e3*{$walkplot}.level_dev
let vlow_v = {$walkplot}.vlow
let vmid_v = {$walkplot}.vmid
let vhigh_v = {$walkplot}.vhigh
print preset_err_mv preset_ends_err_mv preset_settle_ns preset_release_mv preset_ns preset_ends_ns preset_level_dev_mv vlow_v vmid_v vhigh_v
.endc

.end
