* MACRO ON ITS BOARD
* The supplies stay in each deck, so a deck can add ripple. vchoke measures
* the drain choke's current.
.include $ROOT/napstak.spice
.include $ROOT/benches/board/input_match.spice
.include $ROOT/benches/board/output_network.spice
.include $ROOT/benches/board/sources.spice

xtop rf_in rf_out vpa vcore 0 iref ibias clk rst_n en done code5 code4 code3 code2 code1 code0 napstak

xrf rf_src 0 rf_source amplitude={rf_amplitude} fin={fin} start={rf_start} stop={rf_stop} restart={rf_restart}
xmatch rf_src rf_in input_match
vchoke vpa choke_feed 0
xout rf_out choke_feed load output_network
rload load 0 50
xcontrol clk rst_n en control
xcurrents iref ibias en bias_currents

* Constants for the measurements of .control
vfin fin_value 0 {fin}
vrfstart rf_start_value 0 {rf_start}

* CELLS
* A configuration that lists only some of the cells replaces those with its own
* views and simulates the rest as these schematics.
.include $ROOT/cells/pa_stack.spice
.include $ROOT/cells/gate_bias.spice
.include $ROOT/cells/bias_dac.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/replica_select.spice
.include $ROOT/cells/latch_swap.spice
.include $ROOT/cells/clock_gate.spice
.include $ROOT/cells/strongarm.spice
