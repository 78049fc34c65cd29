vcobias testbench: gate bias level, supply rejection, noise and power-up
*=======================================================================
* vcobias.sp  oscillator gate bias, DC to power-up
*=======================================================================

*-----------------------------------------------------------------------
* supplies
*-----------------------------------------------------------------------

* The ramps are the transient's alone. Their DC values serve the
* operating point, AC and noise, and are set to zero before the ramp.
Vdd     sup   0     dc {vdd} ac 1 pwl(0 0 0.5u 0 1.5u {vdd})
Rdd     sup   vdd   1
Vcore   rail  0     dc {vcore} ac 0 pwl(0 0 0.7u 0 1.7u {vcore})
Rcore   rail  vcore 0.5

*-----------------------------------------------------------------------
* bias and its load
*-----------------------------------------------------------------------

Xvb     vbias vcore vdd   0     vcobias

* core held still with its tank nodes grounded, so that the pair draws
* nothing from the core rail while its gates and gate resistors load
* vbias as on chip
Vtune   tune  0     0.575
Rtune   tune  vtune 13.4k
Xvco    0     0     vtune vcore vbias 0     vcocore

*-----------------------------------------------------------------------
* measurements
*-----------------------------------------------------------------------

.control
* operating point
op
let offset_v = v(vbias) - v(vcore)
let vbias_v = v(vbias)
let supply_ua = -1e6*i(Vdd)
let startup_gate_mv = 1e3*v(xvb.ns)
let vbias_op = v(vbias)
set opplot = $curplot
print offset_v vbias_v supply_ua startup_gate_mv

* supply rejection, then the core rail's own transfer
ac dec 20 1k 100meg
meas ac psrr_dc_db find vdb(vbias) at=1k
meas ac psrr_1mhz_db find vdb(vbias) at=1meg
meas ac psrr_10mhz_db find vdb(vbias) at=10meg
print psrr_dc_db psrr_1mhz_db psrr_10mhz_db
alter Vdd acmag = 0
alter Vcore acmag = 1
ac dec 20 1k 100meg
meas ac core_track_dc find vm(vbias) at=1k
alter Vdd acmag = 1
alter Vcore acmag = 0
print core_track_dc

* output noise density
noise v(vbias) Vdd dec 1 100k 1meg
setplot previous
let noise_100khz_nv = 1e9*onoise_spectrum[0]
let noise_1mhz_nv = 1e9*onoise_spectrum[1]
print noise_100khz_nv noise_1mhz_nv

* Power-up from zero: vdd ramps over 1 us, the core rail follows 0.2 us
* later. Settling is read from the end of the vdd ramp to the last time
* vbias is 1 % from its final value.
alter Vdd dc = 0
alter Vcore dc = 0
tran 10n 20u
meas tran vbias_end avg v(vbias) from=19u to=20u
let band = 0.01*vbias_end
let away = abs(v(vbias) - vbias_end)
meas tran settled when away=band cross=last
meas tran ramp_peak_v max v(vbias)
meas tran startup_gate_end avg v(xvb.ns) from=19u to=20u
let settle_us = 1e6*(settled - 1.5e-6)
let ramp_vs_op_mv = 1e3*(vbias_end - {$opplot}.vbias_op)
let startup_gate_end_mv = 1e3*startup_gate_end
print settle_us ramp_vs_op_mv ramp_peak_v startup_gate_end_mv
.endc

.end
