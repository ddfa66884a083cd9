* napstak top: analog blocks, then the macro with its co-simulated logic

* ANALOG BLOCKS
* The code and the calibration switches come in as levels, so a bench can
* also hold the blocks at a fixed code.
.subckt napstak_analog rf_in rf_out vpa vcore vss iref ibias clk en comp
+ code5 code4 code3 code2 code1 code0 half quarter sel1 sel2 sel3 sel4 sel5 sel6 swap isolate
xstack rf_out rf_in feed vb2 vb3 vb4 vpa vss source_sense vc2 vc3 vc4 pa_stack
xgates vpa vss vb2 vb3 vb4 vc2 vc3 vc4 gate_bias
xdac vcore vss ibias code0 code1 code2 code3 code4 code5 half quarter isolate en vb2 vb1 feed bias_dac
xselect vcore vss vb1 sel1 sel2 sel3 sel4 sel5 sel6 gr1 gr2 gr3 gr4 gr5 gr6 replica_select
xreplica vcore vpa vss gr1 gr2 gr3 gr4 gr5 gr6 vb2 iref sense ref source_sense replica
xswap vcore vss swap sense ref inp inn latch_swap
xgate vcore vss clk en clk_latch clock_gate
xlatch vcore vss clk_latch inp inn comp strongarm
cw_vb1 vb1 vss 40f     $ wire estimate, DAC to the feed switch and the copy switches
cw_feed feed vss 20f   $ wire estimate, feed switch to the stack
cw_vb2 vb2 vss 40f     $ wire estimate, divider to stack feed and replica gates
cw_sense sense vss 10f $ wire estimate
cw_ref ref vss 10f     $ wire estimate
cw_comp comp vss 5f    $ wire estimate
.ends napstak_analog

* MACRO
.subckt napstak rf_in rf_out vpa vcore vss iref ibias clk rst_n en done
+ code5 code4 code3 code2 code1 code0
xanalog rf_in rf_out vpa vcore vss iref ibias clk en comp
+ code5 code4 code3 code2 code1 code0 half quarter sel1 sel2 sel3 sel4 sel5 sel6 swap isolate
+ napstak_analog

* Thresholds and output levels follow the core rail. Bridge delays are set
* near a standard cell's, so the default of 1 ns does not apply.
abridge_in [clk rst_n en comp] [clk_d rst_n_d en_d comp_d] bridge_in
.model bridge_in adc_bridge (in_low={vcore/2} in_high={vcore/2} rise_delay=50p fall_delay=50p)
* The logic's select vector runs from copy 6 down to copy 1.
acal [clk_d rst_n_d en_d comp_d] [code5_d code4_d code3_d code2_d code1_d code0_d half_d quarter_d
+ sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d swap_d isolate_d done_d] sar_cal
.model sar_cal d_cosim (simulation="$ROOT/build/sar_cal_cosim.so")
abridge_out [code5_d code4_d code3_d code2_d code1_d code0_d half_d quarter_d
+ sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d swap_d isolate_d done_d]
+ [code5 code4 code3 code2 code1 code0 half quarter sel6 sel5 sel4 sel3 sel2 sel1 swap isolate done] bridge_out
.model bridge_out dac_bridge (out_low=0 out_high={vcore} out_undef={vcore/2}
+ input_load=1e-15 t_rise=100p t_fall=100p)
.ends napstak
