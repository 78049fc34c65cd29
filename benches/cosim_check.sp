cosim_check  modulator co-simulation through d_cosim
*=======================================================================
* cosim_check.sp  modulator co-simulation smoke deck
*=======================================================================

* The runner supplies the kit models, .param vdd and the standard cells,
* and builds dsm_cosim.vvp into the folder where ngspice starts.

*-----------------------------------------------------------------------
* reference and clock
*-----------------------------------------------------------------------
vdd      vdd     0       {vdd}
vref     ref     0       pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
rref     ref     ref_in  50
xclock   clk_ref ref_in  vdd 0 sg13g2_inv_1
Cw_clk   clk_ref 0       2f    $ est. wire

*-----------------------------------------------------------------------
* logic
*-----------------------------------------------------------------------
* logic: modulator in Icarus
alogic_in
+ [clk_ref vdd 0]
+ [logic_d_clk_ref logic_d_rst_n logic_d_early]
+ logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
alogic
+ [logic_d_clk_ref logic_d_rst_n logic_d_early]
+ [logic_d_s1 logic_d_s0 logic_d_code8 logic_d_code7 logic_d_code6 logic_d_code5 logic_d_code4 logic_d_code3
+ logic_d_code2 logic_d_code1 logic_d_code0 logic_d_band3 logic_d_band2 logic_d_band1 logic_d_band0 logic_d_icp4
+ logic_d_icp3 logic_d_icp2 logic_d_icp1 logic_d_icp0 logic_d_trim5 logic_d_trim4 logic_d_trim3 logic_d_trim2
+ logic_d_trim1 logic_d_trim0 logic_d_preset]
+ logic_model
.model logic_model d_cosim simulation="ivlng" delay=1e-12
+ sim_args=["dsm_cosim.vvp" "+nint=28" "+frac=524288" "+gain=30720" "+offset=375" "+band=8" "+icp=16" "+trim=32" "+preset=0" "+warmup=0"]
alogic_out
+ [logic_d_s1 logic_d_s0 logic_d_code8 logic_d_code7 logic_d_code6 logic_d_code5 logic_d_code4 logic_d_code3
+ logic_d_code2 logic_d_code1 logic_d_code0 logic_d_band3 logic_d_band2 logic_d_band1 logic_d_band0 logic_d_icp4
+ logic_d_icp3 logic_d_icp2 logic_d_icp1 logic_d_icp0 logic_d_trim5 logic_d_trim4 logic_d_trim3 logic_d_trim2
+ logic_d_trim1 logic_d_trim0 logic_d_preset]
+ [logic_a_s1 logic_a_s0 logic_a_code8 logic_a_code7 logic_a_code6 logic_a_code5 logic_a_code4 logic_a_code3
+ logic_a_code2 logic_a_code1 logic_a_code0 logic_a_band3 logic_a_band2 logic_a_band1 logic_a_band0 logic_a_icp4
+ logic_a_icp3 logic_a_icp2 logic_a_icp1 logic_a_icp0 logic_a_trim5 logic_a_trim4 logic_a_trim3 logic_a_trim2
+ logic_a_trim1 logic_a_trim0 logic_a_preset]
+ logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=5e-11 t_fall=5e-11
xlogic_s1 s1 logic_a_s1 vdd 0 sg13g2_buf_2
xlogic_s0 s0 logic_a_s0 vdd 0 sg13g2_buf_2
xlogic_code8 code8 logic_a_code8 vdd 0 sg13g2_buf_2
xlogic_code7 code7 logic_a_code7 vdd 0 sg13g2_buf_2
xlogic_code6 code6 logic_a_code6 vdd 0 sg13g2_buf_2
xlogic_code5 code5 logic_a_code5 vdd 0 sg13g2_buf_2
xlogic_code4 code4 logic_a_code4 vdd 0 sg13g2_buf_2
xlogic_code3 code3 logic_a_code3 vdd 0 sg13g2_buf_2
xlogic_code2 code2 logic_a_code2 vdd 0 sg13g2_buf_2
xlogic_code1 code1 logic_a_code1 vdd 0 sg13g2_buf_2
xlogic_code0 code0 logic_a_code0 vdd 0 sg13g2_buf_2
xlogic_band3 band3 logic_a_band3 vdd 0 sg13g2_buf_2
xlogic_band2 band2 logic_a_band2 vdd 0 sg13g2_buf_2
xlogic_band1 band1 logic_a_band1 vdd 0 sg13g2_buf_2
xlogic_band0 band0 logic_a_band0 vdd 0 sg13g2_buf_2
xlogic_icp4 icp4 logic_a_icp4 vdd 0 sg13g2_buf_2
xlogic_icp3 icp3 logic_a_icp3 vdd 0 sg13g2_buf_2
xlogic_icp2 icp2 logic_a_icp2 vdd 0 sg13g2_buf_2
xlogic_icp1 icp1 logic_a_icp1 vdd 0 sg13g2_buf_2
xlogic_icp0 icp0 logic_a_icp0 vdd 0 sg13g2_buf_2
xlogic_trim5 trim5 logic_a_trim5 vdd 0 sg13g2_buf_2
xlogic_trim4 trim4 logic_a_trim4 vdd 0 sg13g2_buf_2
xlogic_trim3 trim3 logic_a_trim3 vdd 0 sg13g2_buf_2
xlogic_trim2 trim2 logic_a_trim2 vdd 0 sg13g2_buf_2
xlogic_trim1 trim1 logic_a_trim1 vdd 0 sg13g2_buf_2
xlogic_trim0 trim0 logic_a_trim0 vdd 0 sg13g2_buf_2
xlogic_preset preset logic_a_preset vdd 0 sg13g2_buf_2
xlogic_pin_clk_ref logic_p_clk_ref clk_ref vdd 0 sg13g2_buf_2

*-----------------------------------------------------------------------
* loads
*-----------------------------------------------------------------------
* About 5 fF a pin stands in for the DTC, counter and register inputs.
Cl_s1      s1      0 5f
Cl_s0      s0      0 5f
Cl_code8   code8   0 5f
Cl_code7   code7   0 5f
Cl_code6   code6   0 5f
Cl_code5   code5   0 5f
Cl_code4   code4   0 5f
Cl_code3   code3   0 5f
Cl_code2   code2   0 5f
Cl_code1   code1   0 5f
Cl_code0   code0   0 5f
Cl_band3   band3   0 5f
Cl_band2   band2   0 5f
Cl_band1   band1   0 5f
Cl_band0   band0   0 5f
Cl_icp4    icp4    0 5f
Cl_icp3    icp3    0 5f
Cl_icp2    icp2    0 5f
Cl_icp1    icp1    0 5f
Cl_icp0    icp0    0 5f
Cl_trim5   trim5   0 5f
Cl_trim4   trim4   0 5f
Cl_trim3   trim3   0 5f
Cl_trim2   trim2   0 5f
Cl_trim1   trim1   0 5f
Cl_trim0   trim0   0 5f
Cl_preset  preset  0 5f

.control
tran 20p 80n
.endc
.end
