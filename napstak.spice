* napstak top: analog blocks, then the macro with its co-simulated logic

* ANALOG BLOCKS
* The code comes in as levels, so a bench can also hold the blocks at a fixed code.
.subckt napstak_analog rf_in rf_out vpa vcore vss iref ibias clk comp
+ code5 code4 code3 code2 code1 code0 half
xstack rf_out rf_in vb1 vb2 vb3 vb4 vpa vss source_sense vc2 vc3 vc4 pa_stack
xgates vpa vss vb2 vb3 vb4 vc2 vc3 vc4 gate_bias
xdac vcore vss ibias code0 code1 code2 code3 code4 code5 half vb1 bias_dac
xreplica vcore vpa vss vb1 vb2 iref sense ref source_sense replica
xlatch vcore vss clk ref sense comp strongarm
cw_vb1 vb1 vss 40f     $ wire estimate, DAC to stack feed and replica gate
cw_vb2 vb2 vss 40f     $ wire estimate, divider to stack feed and replica gate
cw_sense sense vss 10f $ wire estimate
cw_ref ref vss 10f     $ wire estimate
cw_comp comp vss 5f    $ wire estimate
.ends napstak_analog

* MACRO
.subckt napstak rf_in rf_out vpa vcore vss iref ibias clk rst_n done
+ code5 code4 code3 code2 code1 code0
xanalog rf_in rf_out vpa vcore vss iref ibias clk comp
+ code5 code4 code3 code2 code1 code0 half napstak_analog

* Thresholds and output levels follow the core rail. Bridge delays are set
* near a standard cell's, so the default of 1 ns does not apply.
abridge_in [clk rst_n comp] [clk_d rst_n_d comp_d] bridge_in
.model bridge_in adc_bridge (in_low={vcore/2} in_high={vcore/2} rise_delay=50p fall_delay=50p)
acal [clk_d rst_n_d comp_d] [code5_d code4_d code3_d code2_d code1_d code0_d half_d done_d] sar_cal
.model sar_cal d_cosim (simulation="$ROOT/build/sar_cal_cosim.so")
abridge_out [code5_d code4_d code3_d code2_d code1_d code0_d half_d done_d]
+ [code5 code4 code3 code2 code1 code0 half done] bridge_out
.model bridge_out dac_bridge (out_low=0 out_high={vcore} out_undef={vcore/2}
+ input_load=1e-15 t_rise=100p t_fall=100p)
.ends napstak
