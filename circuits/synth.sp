*=======================================================================
* synth.sp  whole synthesizer, every analog block joined
*=======================================================================

*=======================================================================
* reference path, detector, pump, filter and bias
*=======================================================================

.subckt synth_detect ref_in clk_ref early div vtune ibias vref ibias_cml1 ibias_cml2
+ code0 code1 code2 code3 code4 code5 code6 code7 code8
+ icp0 icp1 icp2 icp3 icp4 icp5 trim0 trim1 trim2 trim3 trim4 trim5
+ preset preset0 preset1 preset2 preset3 pump_enable run hold vdd vss

Xrefbuf   ref_in clk_ref vdd vss refbuf
Xdtc      clk_ref ref_d code0 code1 code2 code3 code4 code5 code6 code7 code8
+         vdd vss dtc

Xpfd      ref_d div up upb dn dnb pump_enable run hold vdd vss pfd
Xsampler  ref_d div early trim0 trim1 trim2 trim3 trim4 trim5 vdd vss sampler

* The oscillator falls in frequency as vtune rises, so the detector's up
* request (reference first) drives the pump's sink and dn its source.
Xcp       dn dnb up upb pump ibias_cp vref icp0 icp1 icp2 icp3 icp4 icp5 vdd vss cp

Xfilter   pump vtune preset preset0 preset1 preset2 preset3 vdd vss filter
Xbias     ibias ibias_cp ibias_cml1 ibias_cml2 vdd vss bias

* far arbiter beside the sampler, its flag into one logic input
Xfar      ref_d div far trim0 trim1 trim2 trim3 trim4 trim5 vdd vss farbiter
Xfarload  farl far vdd vss sg13g2_inv_1

Cw_ref_d      ref_d      vss  8f    $ est. wire, dtc to pfd and sampler
Cw_far        far        vss  2f    $ est. wire, far arbiter to logic
Cw_up         up         vss  3f    $ est. wire
Cw_upb        upb        vss  3f    $ est. wire
Cw_dn         dn         vss  3f    $ est. wire
Cw_dnb        dnb        vss  3f    $ est. wire
Cw_pump       pump       vss  4f    $ est. wire
Cw_vtune      vtune      vss  6f    $ est. wire, filter to varactor feed
Cw_ibias_cp   ibias_cp   vss  10f   $ est. wire, bias block to pump
Cw_vref       vref       vss  10f   $ est. wire, port to pump
Cw_ibias_cml1 ibias_cml1 vss  10f   $ est. wire, bias block to buffer
Cw_ibias_cml2 ibias_cml2 vss  10f   $ est. wire, bias block to buffer

.ends synth_detect

*=======================================================================
* oscillator, divider and output buffer
*=======================================================================

.subckt synth_osc vtune vcore div clk_out ibias_cml1 ibias_cml2 s0 s1
+ band0 band1 band2 band3 run hold vdd vss

Xcoil     a b vcore coil
Xcore     a b vtune vcore vbias vss vcocore
Xvcobias  vbias vcore vdd vss vcobias
Xbank     a b band0 band1 band2 band3 vss capbank

Xcml1     a b pre_p pre_n ibias_cml1 vdd vss cmlbuf
Xpre      pre_p pre_n mc hold pre_out vdd vss prescaler
Xcounters pre_out s0 s1 mc div run vdd vss counters

* vbuf on vdd until the buffer regulator exists
Xcml2     a b out_p out_n ibias_cml2 vdd vss cmlbuf
Xoutbuf   out_p out_n clk_out vdd vss outbuf

Cw_vbias   vbias   vss  4f    $ est. wire
Cw_pre_p   pre_p   vss  5f    $ est. wire
Cw_pre_n   pre_n   vss  5f    $ est. wire
Cw_pre_out pre_out vss  3f    $ est. wire
Cw_mc      mc      vss  3f    $ est. wire
Cw_div     div     vss  8f    $ est. wire, counters to pfd and sampler
Cw_out_p   out_p   vss  5f    $ est. wire
Cw_out_n   out_n   vss  5f    $ est. wire

.ends synth_osc

*=======================================================================
* synthesizer
*=======================================================================

.subckt synth vdd vss ref_in ibias vref clk_out vcore clk_ref early s0 s1
+ code0 code1 code2 code3 code4 code5 code6 code7 code8
+ band0 band1 band2 band3 icp0 icp1 icp2 icp3 icp4 icp5
+ trim0 trim1 trim2 trim3 trim4 trim5 preset preset0 preset1 preset2 preset3
+ pump_enable

Xdetect ref_in clk_ref early div vtune ibias vref ibias_cml1 ibias_cml2
+       code0 code1 code2 code3 code4 code5 code6 code7 code8
+       icp0 icp1 icp2 icp3 icp4 icp5 trim0 trim1 trim2 trim3 trim4 trim5
+       preset preset0 preset1 preset2 preset3 pump_enable run hold vdd vss synth_detect

Xosc    vtune vcore div clk_out ibias_cml1 ibias_cml2 s0 s1
+       band0 band1 band2 band3 run hold vdd vss synth_osc

Cw_run  run  vss  10f   $ est. wire, release flip-flop to counters
Cw_hold hold vss  10f   $ est. wire, release flip-flop to prescaler

.ends synth
